# VCO bench timing window

The first sweep counted rising crossings from time zero with a fixed run length. The slow points ran out of crossings, the measure failed, and the frequency was missing for most of band 0.

Each run is now sized from the period of the previous point in the same band, which is slower because the frequency rises with vctrl. A band starts from the slowest period of the band below. Four periods are skipped for start-up and 32 are timed, which agrees with a 17-period start-up to 0.02 %. A time step of 25 ps moved the frequency by 0.03 %, so the bench keeps 20 ps.
