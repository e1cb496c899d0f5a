# Deskew line with three straight sections for the logic bench's unequal-eye case. The steps are chosen, not
# measured: they give error-free runs of about 20, 26 and 30 codes on the tt figures, so the first run is narrower
# than three quarters of the widest and the second is not. They lie within the largest steps measured on the lines
# of rx_deskew built, from 3.32 ps (an NMOS-switched line at ss) down to 1.31 ps (a balanced line at ff), deskew
# bench, schematic.
# The delay at code 0 is the tt figures' ck delay carried back from code 64 at 1.717 ps a code.
start_ps = 423.7
# first code of each section and its step in ps
sections = [[0, 2.9], [28, 2.32], [56, 1.93]]
