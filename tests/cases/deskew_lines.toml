# Deskew line of each corner for the logic bench's phase sweep, one table a corner.
# largest_step_ps and range_ps are typed from the deskew bench (the larger step and the shorter range of the two
# output edges), and eye_ui from the lane bench's slicer-input eye width at the threshold. Replace a corner's table
# whole when its line changes.

# tt: deskew bench (schematic, each code held) from signoff sim signoff/overtia.toml deskew --corner tt at commit
# 605f9b6, eye from the lane bench (schematic, mismatch seed 1) of the sign-off run at commit 5e93e73
[tt]
run = "signoff sim deskew --corner tt at commit 605f9b6 and sign-off run at commit 5e93e73, schematic"
largest_step_ps = 1.903
range_ps = 194.87
eye_ui = 0.899

# ss: deskew bench (schematic, each code held) from signoff sim signoff/overtia.toml deskew --corner ss at commit
# 605f9b6, eye from the lane bench (schematic, mismatch seed 1) of the sign-off run at commit 5e93e73
[ss]
run = "signoff sim deskew --corner ss at commit 605f9b6 and sign-off run at commit 5e93e73, schematic"
largest_step_ps = 3.166
range_ps = 294.73
eye_ui = 0.754

# ff: deskew bench (schematic, each code held) from signoff sim signoff/overtia.toml deskew --corner ff at commit
# 605f9b6, eye from the lane bench (schematic, mismatch seed 1) of the sign-off run at commit 5e93e73
[ff]
run = "signoff sim deskew --corner ff at commit 605f9b6 and sign-off run at commit 5e93e73, schematic"
largest_step_ps = 1.359
range_ps = 135.87
eye_ui = 0.941
