#!/usr/bin/env python3
"""Model bench: block measurements, then the real-number model"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

from blocks import arguments, check_arguments, print_figures  # noqa: E402
from hilock import modelrun, phasenoise, spicerun  # noqa: E402

UI = 800e-12


def main():
    parser = arguments("Block measurements, then the real-number model at the same corner")
    parser.add_argument("--model", default=str(modelrun.MODEL), help="model binary")
    args = parser.parse_args()
    check_arguments(args, "model")
    try:
        path, figures = modelrun.measure_blocks("benches/model.py", args.corner, args.vdd, args.header, args.netlist,
                                                args.workdir, args.jobs, args.reuse)
        print_figures(figures)
        # Keep the sampling instants at lock, for the jitter budget's ripple line, the recovered clock for the
        # jitter generation, and the curves for the datasheet's plots
        folder = Path(args.workdir).resolve()
        files = {name: folder / f"{name}.csv" for name in ("model_eye", "generation", "generation_quiet", "jtf_curve",
                                                          "jtol_curve")}
        for file in files.values():
            file.unlink(missing_ok=True)
        extra = [f"+eye={files['model_eye']}"] + [f"+{name}={file}" for name, file in files.items() if name != "model_eye"]
        found = modelrun.run_model(path, args.workdir, args.model, extra=extra)
        found["jitter_generation_mui"] = 1e3 * phasenoise.jitter_generation(files["generation"], UI)
        found["jitter_generation_quiet_mui"] = 1e3 * phasenoise.jitter_generation(files["generation_quiet"], UI)
        for name in ("jtf_curve", "jtol_curve"):
            if not files[name].is_file():
                raise modelrun.ModelError(f"the model wrote no {files[name]}")
        found.update(modelrun.run_tracks(path, args.workdir, args.model))
    except (spicerun.SimulationError, ValueError) as error:
        raise SystemExit(f"model: block measurement failed: {error}")
    except modelrun.ModelError as error:
        raise SystemExit(f"model: {error}")
    print_figures(found)
    print(f"cpu_minutes = {spicerun.cpu_minutes():.2f}")


if __name__ == "__main__":
    main()
