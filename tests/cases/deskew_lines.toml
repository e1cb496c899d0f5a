# Deskew line of each corner for the logic bench's phase sweep, one table a corner.
# largest_step_ps and range_ps are typed from the deskew bench (rising output), and eye_ui from the lane bench's
# slicer-input eye width at the threshold. Replace a corner's table whole when its line changes.

# tt: deskew bench (schematic) from signoff sim signoff/overtia.toml deskew --corner tt at commit b810c39,
# eye from the lane bench (schematic, mismatch seed 1) of the sign-off run at commit 5e93e73
[tt]
run = "signoff sim deskew --corner tt at commit b810c39 and sign-off run at commit 5e93e73, schematic"
largest_step_ps = 2.136
range_ps = 194.47
eye_ui = 0.899

# ss: deskew bench (schematic) from signoff sim signoff/overtia.toml deskew --corner ss at commit b810c39,
# eye from the lane bench (schematic, mismatch seed 1) of the sign-off run at commit 5e93e73
[ss]
run = "signoff sim deskew --corner ss at commit b810c39 and sign-off run at commit 5e93e73, schematic"
largest_step_ps = 3.515
range_ps = 294.63
eye_ui = 0.754

# ff: deskew bench (schematic) from signoff sim signoff/overtia.toml deskew --corner ff at commit b810c39,
# eye from the lane bench (schematic, mismatch seed 1) of the sign-off run at commit 5e93e73
[ff]
run = "signoff sim deskew --corner ff at commit b810c39 and sign-off run at commit 5e93e73, schematic"
largest_step_ps = 1.455
range_ps = 135.45
eye_ui = 0.941
