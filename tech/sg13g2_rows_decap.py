from pinch_check.rows import load_rows

# Everything as in the row technology, gate length aside.
globals().update({name: value for name, value in vars(load_rows()).items() if not name.startswith("__")})

# LCLAYOUT
# Decap gates of 0.26 um fill the 0.64 um gate pitch: 0.26 um, twice Cnt.f
# 0.11 um and Cnt.a 0.16 um make 0.64 um.
gate_length = 260

# The NFET and PFET gates of a column are on different nets, so each column
# takes two gate contacts between the rows, 0.48 um apart. The NFET contact
# keeps 0.14 um from an NFET Activ top at 1.14 um (Cnt.e), and the PFET
# contact from the PFET Activ bottom at 2.06 um, where NW.c and pSD.i put it.
NFET_GATE_TRACK = 1360
PFET_GATE_TRACK = 1840
grid_ys = [0, 500, 880, NFET_GATE_TRACK, PFET_GATE_TRACK, 2640, 3020, ROW_HEIGHT]

wire_width = {**wire_width, l_poly: gate_length}
wire_width_horizontal = {**wire_width_horizontal, l_poly: gate_length}
minimum_width = {**minimum_width, l_poly: gate_length}
