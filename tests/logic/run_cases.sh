#!/bin/sh
# Logic testbench cases on the behavioural lane
set -u
program=${1:-build/logic_tb/tb_hilock}
failed=0
for name in lock edge edge_top odd_window signal_lost retrain top_band other_band other_band_top bottom_band no_ref no_ref_lock no_error_free dead_zeros dead_ones reset_in_search bus; do
    if "$program" +case=$name > "build/logic_tb/$name.log" 2>&1 \
        && grep -q "^failures = 0$" "build/logic_tb/$name.log"; then
        echo "logic-test: $name pass ($(grep '^tb: result' "build/logic_tb/$name.log" | cut -c5-))"
    else
        echo "logic-test: $name FAIL"
        grep -E "FAIL|Error|fatal" "build/logic_tb/$name.log" | head -5
        failed=$((failed + 1))
    fi
done
# Checker rules in Icarus
if iverilog -g2012 -Irtl -o build/logic_tb/chk_tb.vvp rtl/prbs7_chk.sv rtl/prbs7_gen.sv tests/logic/chk_tb.sv \
    && vvp -n build/logic_tb/chk_tb.vvp > build/logic_tb/chk.log 2>&1 && grep -q "^failures = 0$" build/logic_tb/chk.log; then
    echo "logic-test: checker rules pass"
else
    echo "logic-test: checker rules FAIL"
    grep FAIL build/logic_tb/chk.log
    failed=$((failed + 1))
fi
echo "logic-test: $failed cases failed"
[ "$failed" -eq 0 ]
