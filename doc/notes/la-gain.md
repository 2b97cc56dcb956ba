# Limiting amplifier short of gain

With nfet_01v8 input pairs the three stages gave 14 dB at W = 12 um and saturated near 24 dB at W = 60 um, where the bandwidth had already fallen below 1 GHz. The pair's source sits at 0.5 to 0.9 V, and body effect raises its threshold until the pair runs at a low gm/Id. Because each stage must limit at 0.4 V per side, the stage gain is fixed at gm/Id times 0.2 V and cannot be bought with a larger load. The pairs are now nfet_01v8_lvt, and a weak cross-coupled pair on one unit tail adds about 1 dB a stage without hysteresis, which gives 28.7 dB and 1.32 GHz at the typical corner.
