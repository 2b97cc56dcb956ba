# Interim delay tables stretched about code 0

Until the 63-wire line is measured, the logic bench runs on the measured parameter sets with their 32-code dly_dec tables stretched to 64 codes over 1.75 times their span. The first stretch kept code 0 where it was and grew the table upward. At ff_n40C_1v89 the trained window then ran from code 0 to 37, with the eye's early edge before the first code and the next eye's early edge at about code 44, so the window touched an end of the line and the both-edges case could not pass.

The tables are now stretched about their middle, because the detector's replica sits at the middle of the line and the lock point stays there. The windows became 15 to 49 (tt), 18 to 48 (ss) and 12 to 51 (ff), and the reset code moved from 16 to 32, the middle of the longer line. The sets are interim and must be replaced by `make model-params` once the line's own bench measures all 64 codes.

The sets were then measured on the 63-wire line with `make model-params`, the interim generator was removed, and the logic bench runs on the measured tables.
