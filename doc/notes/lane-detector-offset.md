# Detector lock point against the decision clock

With both delay lines at 16 loads, the first transistor lane run at the typical corner locked with the data crossings at FF1's input 0.23 UI after the decision clock's crossing at the line's output, so the sampling instant sat about 0.27 UI late of the eye centre. The lane still carried 264 bits without error, with a sampling margin of 0.19 UI. The pd bench alone puts the detector's zero only 18 ps from the bit centre, so most of the offset comes from the paths around it in the lane (the data converter on the la's output and the detector's clock converter against the decision pair's clock buffer), which the pd bench does not copy.

The detector's line now carries a fixed count of 27 loads, 11 more than the decision line at code 16, which moves the decision clock about 240 ps earlier at the typical corner. The copy of the decision pair's clock buffer in the detector's path, which would remove most of this offset at every corner, is not built yet.
