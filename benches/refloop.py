#!/usr/bin/env python3
"""Reference loop transistor run"""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from hilock import lock, spicedata  # noqa: E402

CELLS = ["bias", "vco", "cml2cmos", "div4", "pfd", "cp_ref", "cp", "lpf"]
F_TARGET = 625e6
REF_PERIOD = 6.4e-9
RELEASE = 100e-9
WINDOW_PERIODS = 16
TOLERANCE = 1e-3
OUTPUT_STEP = "10p"
MAX_STEP = "50p"
PROBES = ["v(vctrl)", "v(fbclk)", "v(xlpf.vz)"]


def log(message):
    print(f"refloop: {message}", flush=True)


def cells_netlist(names):
    """The xschem netlists of the cells, with their subcircuit lines restored"""
    parts = []
    for name in names:
        path = ROOT / "build/xschem" / f"{name}.spice"
        if not path.exists():
            raise SystemExit(f"refloop: no netlist {path} (run make netlists)")
        text = path.read_text()
        text = re.sub(r"^\*\*\.subckt", ".subckt", text, flags=re.M)
        text = re.sub(r"^\*\*\.ends", ".ends", text, flags=re.M)
        text = re.sub(r"^\.end\s*$", "", text, flags=re.M)
        if not re.search(rf"^\.subckt\s+{name}\s", text, re.M):
            raise SystemExit(f"refloop: {path} holds no subcircuit {name}")
        parts.append(text)
    return "\n".join(parts)


def deck(band, vdd, stop):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    vmid = vdd / 2
    band2, band1, band0 = (vdd if band & 4 else 0), (vdd if band & 2 else 0), (vdd if band & 1 else 0)
    return f"""* hilock reference loop, typical corner
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd={vdd}
{cells_netlist(CELLS)}

* supply and bandgap
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.05
vbgsrc vbg_src 0 1.2
rbg vbg_src vbg 1k
cbg vbg 0 10p

* controls through the logic's 200 ohm: preset released and reference pump enabled together
vrate rate_src 0 0
rrate rate_src rate 200
vband2 band2_src 0 {band2}
rband2 band2_src band2 200
vband1 band1_src 0 {band1}
rband1 band1_src band1 200
vband0 band0_src 0 {band0}
rband0 band0_src band0 200
vpreset preset_src 0 pwl(0 {vdd} {RELEASE} {vdd} {RELEASE + 100e-12} 0)
rpreset preset_src preset 200
vref_en ref_en_src 0 pwl(0 0 {RELEASE} 0 {RELEASE + 100e-12} {vdd})
rref_en ref_en_src ref_en 200
vdata_en data_en_src 0 0
rdata_en data_en_src data_en 200

* 156.25 MHz reference through the logic's 200 ohm
vref_clk ref_clk_src 0 pulse(0 {vdd} 0 100p 100p 3.1n 6.4n)
rref_clk ref_clk_src ref_clk 200

* clock path of the lane
xbias vbg vbn ibup ibref vcm vmid sd_ref vdd 0 bias
xvco vctrl band2 band1 band0 rate ip in qp qn vbn vbg vdd 0 vco
xconvq qp qn qc qcb vdd 0 cml2cmos
xdiv4 qc qcb fbclk vdd 0 div4
xpfd ref_clk fbclk refup refdn vdd 0 pfd
xcpref refup refdn ref_en vctrl ibref vdd 0 cp_ref
xcp 0 0 data_en vctrl ibup vdd 0 cp
xlpf vctrl preset vmid vdd 0 lpf

* I loaded with the two dly_line input pairs, as in the vco bench
xdi1p di1n ip ti1 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 m=2
xdi1n di1p in ti1 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 m=2
xti1 ti1 vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=8
xri1p vdd di1p 0 sky130_fd_pr__res_high_po W=1.41 L=3.2 mult=1 m=1
xri1n vdd di1n 0 sky130_fd_pr__res_high_po W=1.41 L=3.2 mult=1 m=1
xdi2p di2n ip ti2 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 m=2
xdi2n di2p in ti2 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 m=2
xti2 ti2 vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=8
xri2p vdd di2p 0 sky130_fd_pr__res_high_po W=1.41 L=3.2 mult=1 m=1
xri2n vdd di2n 0 sky130_fd_pr__res_high_po W=1.41 L=3.2 mult=1 m=1

* estimated wire load, as in the vco bench and the lane
cwip ip 0 30f
cwin in 0 30f
cwqp qp 0 30f
cwqn qn 0 30f
cwref_clk ref_clk 0 40f
cwfbclk fbclk 0 40f
cwrefup refup 0 10f
cwrefdn refdn 0 10f

* C1 and vctrl start at mid supply, and the preset holds them at vmid until release
.ic v(vctrl)={vmid} v(xlpf.vz)={vmid}
* A symmetric ring rests at its balanced point in a noiseless transient, so kick one stage
.ic v(xvco.s0p)={vdd} v(xvco.s0n)=0
.save {' '.join(PROBES)}

.control
set num_threads=1
set wr_vecnames
tran {OUTPUT_STEP} {stop} 0 {MAX_STEP}
rusage totiter traniter tranpoints tranaccept
wrdata refloop.dat {' '.join(PROBES)}
.endc
.end
"""


def run(deck_text, workdir):
    path = workdir / "refloop.sp"
    path.write_text(deck_text)
    environment = dict(os.environ)
    folder = workdir / "spiceinit"
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")
    environment["SPICE_USERINIT_DIR"] = str(folder)
    log(f"running ngspice in {workdir}")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True, text=True,
                            env=environment)
    (workdir / "refloop.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*(Error|error):", result.stdout + result.stderr, re.M):
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-30:])
        raise SystemExit(f"refloop: ngspice failed (exit {result.returncode})\n{tail}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def period_mean(time, value, grid, period):
    """Mean of value over the period that ends at each grid point"""
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * 0.5 * (value[1:] + value[:-1]))])
    return (np.interp(grid, time, integral) - np.interp(grid - period, time, integral)) / period


def write_csv(path, time, vctrl, c1, window_time, freq, command):
    grid = np.arange(time[0] + REF_PERIOD, time[-1], REF_PERIOD)
    ring = np.interp(grid, window_time, freq, left=np.nan, right=np.nan)
    mean = period_mean(time, vctrl, grid, REF_PERIOD)
    with open(path, "w") as handle:
        handle.write(f"# generated by {command}: transistor clock path, tt_27C_1v80, schematic; "
                     "vctrl averaged over the reference period that ends at each time\n")
        handle.write("time_us,vctrl_v,c1_v,freq_mhz\n")
        for t, v, c, f in zip(grid, mean, np.interp(grid, time, c1), ring):
            handle.write(f"{t * 1e6:.4f},{v:.5f},{c:.5f},{'' if np.isnan(f) else f'{f / 1e6:.4f}'}\n")


def model_trajectory(params, workdir):
    """The model's vctrl and ring frequency from its own reference-pump enable, on the run's time axis"""
    trace = workdir / "model_trace.csv"
    result = subprocess.run([str(ROOT / "build/model/hilock_model"), f"+params={params}", f"+trace={trace}",
                             "+skip_jitter"], capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"refloop: the model failed\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    rows = np.genfromtxt(trace, delimiter=",", names=True)
    enabled = np.nonzero(rows["ref_en"] > 0.5)[0]
    if len(enabled) == 0:
        raise SystemExit("refloop: the model's trace never enables the reference pump")
    span = enabled[0] + np.arange(len(rows) - enabled[0])
    span = span[rows["ref_en"][span] > 0.5]
    start = rows["time_us"][enabled[0]]
    return (rows["time_us"][span] - start) * 1e-6 + RELEASE, rows["vctrl_v"][span], rows["freq_mhz"][span] * 1e6


def write_png(path, time, vctrl, c1, window_time, freq, lock_at, model=None):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.4), dpi=100, sharex=True)
    top.plot(time * 1e6, vctrl, linewidth=0.4, color="tab:blue", alpha=0.5, label="vctrl")
    top.plot(time * 1e6, c1, linewidth=1.0, color="tab:orange", label="C1")
    if model is not None:
        keep = model[0] <= time[-1]
        top.plot(model[0][keep] * 1e6, model[1][keep], linewidth=1.0, color="black", linestyle="--",
                 label="vctrl, model")
        bottom.plot(model[0][keep] * 1e6, model[2][keep] / 1e6, linewidth=1.0, color="black", linestyle="--",
                    label="model")
        bottom.legend(fontsize=8, loc="upper right")
    top.set_ylabel("voltage (V)")
    top.legend(fontsize=8, loc="upper right")
    bottom.plot(window_time * 1e6, freq / 1e6, linewidth=0.8, color="tab:green")
    bottom.axhspan(F_TARGET * (1 - TOLERANCE) / 1e6, F_TARGET * (1 + TOLERANCE) / 1e6, color="gray", alpha=0.3)
    bottom.set_ylabel("ring (MHz)")
    bottom.set_xlabel("time (us)")
    for axes in (top, bottom):
        axes.axvline(RELEASE * 1e6, color="black", linestyle="--", linewidth=0.6)
        axes.axvline(lock_at * 1e6, color="tab:red", linestyle=":", linewidth=0.8)
        axes.grid(linewidth=0.3)
    top.set_title("Reference loop from preset release, tt_27C_1v80, schematic and model", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Reference loop transistor run")
    parser.add_argument("--band", type=int, default=1, help="band the sequencer keeps at vmid (1 at tt)")
    parser.add_argument("--stop-us", type=float, default=10.0)
    parser.add_argument("--workdir", default=str(ROOT / "build/refloop"))
    parser.add_argument("--csv", default=None, help="trajectory CSV (default: in the work folder)")
    parser.add_argument("--params", default=str(ROOT / "tests/cases/model_params_tt_27C_1v80.txt"),
                        help="model parameters for the model's trajectory beside the transistors'")
    parser.add_argument("--png", default=str(ROOT / "doc/img/refloop_tt.png"))
    parser.add_argument("--analyse-only", action="store_true", help="reread the last run in the work folder")
    args = parser.parse_args()
    vdd = 1.8
    workdir = Path(args.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    # Run the clock path
    cpu = None
    if not args.analyse_only:
        log(f"band {args.band}, {args.stop_us} us, preset released at {RELEASE * 1e6:.2f} us")
        cpu = run(deck(args.band, vdd, f"{args.stop_us}u"), workdir)
        log(f"ngspice used {cpu / 60:.1f} CPU minutes")

    # Ring frequency in windows of 16 reference periods
    data = spicedata.read_wrdata(workdir / "refloop.dat", PROBES)
    time, vctrl = data["v(vctrl)"]
    c1 = data["v(xlpf.vz)"][1]
    fb_time, fb = data["v(fbclk)"]
    window_time, fb_freq = lock.windowed_frequency(fb_time, fb, vdd / 2, WINDOW_PERIODS)
    freq = 4 * fb_freq
    locked = lock.lock_time(window_time, freq, F_TARGET, TOLERANCE, RELEASE)
    lock_at = RELEASE + locked
    settled = time >= lock_at
    log(f"locked {locked * 1e6:.2f} us after release, within {TOLERANCE * 100:.1f} % of 625 MHz")

    # Write the trajectory and its plot
    command = "make refloop-run (benches/refloop.py)"
    csv_path = args.csv or workdir / "refloop_tt.csv"
    model = model_trajectory(Path(args.params).resolve(), workdir)
    write_csv(csv_path, time, vctrl, c1, window_time, freq, command)
    write_png(args.png, time, vctrl, c1, window_time, freq, lock_at, model)
    log(f"wrote {csv_path} and {args.png}")
    model_locked = lock.lock_time(model[0], model[2], F_TARGET, TOLERANCE, RELEASE)
    print(f"model_lock_us = {model_locked * 1e6:.3f}")

    print(f"lock_us = {locked * 1e6:.3f}")
    print(f"vctrl_start_v = {vctrl[np.searchsorted(time, RELEASE)]:.4f}")
    print(f"vctrl_locked_v = {np.mean(vctrl[settled]):.4f}")
    print(f"c1_locked_v = {c1[-1]:.4f}")
    print(f"freq_start_mhz = {freq[np.searchsorted(window_time, RELEASE)] / 1e6:.3f}")
    print(f"freq_final_mhz = {freq[-1] / 1e6:.3f}")
    if cpu is not None:
        print(f"cpu_minutes = {cpu / 60:.1f}")


if __name__ == "__main__":
    main()
