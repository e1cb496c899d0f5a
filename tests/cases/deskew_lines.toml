# Deskew line of each corner for the logic bench's phase sweep, one table a corner.
# largest_step_ps and range_ps are typed from the deskew bench (rising output), and eye_ui from the lane bench's
# slicer-input eye width at the threshold. Replace a corner's table whole when its line changes.

# tt: sign-off run at commit 5e93e73, deskew bench (schematic) and lane bench (schematic, mismatch seed 1)
[tt]
run = "sign-off run at commit 5e93e73, schematic"
largest_step_ps = 1.71
range_ps = 152.8
eye_ui = 0.899

# ss: sign-off run at commit 5e93e73, deskew bench (schematic) and lane bench (schematic, mismatch seed 1)
[ss]
run = "sign-off run at commit 5e93e73, schematic"
largest_step_ps = 2.49
range_ps = 226.6
eye_ui = 0.754

# ff: sign-off run at commit 5e93e73, deskew bench (schematic) and lane bench (schematic, mismatch seed 1)
# This line is too short for some phases, so test_phase_sweep_ff is a listed miss of tb/run.py until it changes.
[ff]
run = "sign-off run at commit 5e93e73, schematic"
largest_step_ps = 1.31
range_ps = 109.9
eye_ui = 0.941
