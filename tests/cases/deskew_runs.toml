# Deskew lines for the logic bench's kept-run cases, one table a case. On the tt figures, with first-order edges
# set to an eye of eye_ui at the threshold, each line gives three error-free runs with errors at both ends of the
# widths in runs, followed by runs of 16 or 17 codes at the largest step. kept is the run that the rule of the
# training table takes. The steps are chosen, not measured, and lie within the largest steps measured on the lines
# of rx_deskew built (1.31 to 3.515 ps, deskew bench, schematic). Every open code lies at least 0.6 ps inside the
# eye with the threshold 27 mV (3.8 noise sigma) either way, and every closed code at least 0.6 ps outside the eye
# at any threshold code within one of the trip points, so that noise and the trained codes cannot change a run's
# width.

[runs_16_19_21]
eye_ui = 0.92
start_ps = 439.16
sections = [[0, 2.9], [3, 3.515], [18, 3.425], [21, 2.984], [39, 2.663], [42, 2.726], [62, 3.2], [63, 3.515]]
runs = [16, 19, 21]
kept = 0

[runs_16_19_24]
eye_ui = 0.92
start_ps = 439.16
sections = [[0, 2.9], [3, 3.515], [18, 3.425], [21, 2.984], [39, 2.663], [42, 2.37], [65, 3.2], [66, 3.515]]
runs = [16, 19, 24]
kept = 1
