from lclayout.layout.layers import *
from lclayout.writer.gds_writer import GdsWriter

# All lengths are integers in database units of 1 nm.
db_unit = 1e-9

# ROW
# Read from the sg13g2_stdcell LEF and GDS, so that our cells abut the kit's.
SITE_WIDTH = 480
ROW_HEIGHT = 3780
RAIL_WIDTH = 440
NWELL_BOTTOM = 1750
NWELL_TOP = 4170
NWELL_OVERHANG = 240
PSD_BOTTOM = 1760
PSD_TOP = 3600
PSD_OVERHANG = 70
# Tie strips: Activ centred on each rail in the tap. Every cell carries a pSD
# strip on the VSS rail, as the kit's cells do, so that a kit cell's strip
# between two of ours is never left under pSD.k.
TIE_WIDTH = 300
TIE_PSD_WIDTH = 360

# KIT LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
NWELL = (31, 0)
PSD = (14, 0)
PR_BOUNDARY = (189, 4)
RECOG_DIODE = (99, 31)

# ANTENNA DIODE
# Least area of a protection diode, in nm2 (SG13G2 Layout Rules, section 7.1,
# Ant.g). The kit's antenna deck counts a diode only above it.
ANTENNA_DIODE_MIN_AREA = 160000

# Layers lclayout draws that the finishing step replaces.
SCRATCH_WELL = (255, 1)
SCRATCH_TAP = (255, 2)

# LCLAYOUT
# Gate pitch 0.64 um: a gate with a contact on each side needs 0.51 um
# (Gat.a, twice Cnt.f, Cnt.a), so the 0.48 um site cannot be the gate pitch.
unit_cell_width = 640
unit_cell_height = ROW_HEIGHT
gate_length = 130
gate_extension = 180

# Activ starts 0.48 um from each rail so that every PFET gate lies 0.3 um
# inside pSD (pSD.i) and every NFET gate 0.3 um from it (pSD.j).
transistor_offset_y = 480
transistor_channel_width_sizing = 1.0
minimum_gate_width_nfet = 150
minimum_gate_width_pfet = 150

power_rail_width = RAIL_WIDTH
minimum_pin_width = 160

routing_grid_pitch_x = unit_cell_width // 2
routing_grid_pitch_y = 380
grid_offset_x = unit_cell_width // 2
grid_offset_y = 0

# Horizontal tracks, rails included. lclayout adds a track at each Activ edge's
# contact row, and puts each gate contact on a track between the NFET and PFET
# rows that keeps 0.14 um from Activ (Cnt.e).
grid_ys = [0, 500, 880, 1260, 1760, 2260, 2640, 3020, ROW_HEIGHT]

output_map = {
    l_ndiffusion: ACTIV,
    l_pdiffusion: ACTIV,
    l_nwell: SCRATCH_WELL,
    l_pwell: SCRATCH_WELL,
    l_nplus: SCRATCH_TAP,
    l_pplus: SCRATCH_TAP,
    l_poly: GATPOLY,
    l_pdiff_contact: CONT,
    l_ndiff_contact: CONT,
    l_poly_contact: CONT,
    l_metal1: METAL1,
    l_metal1_label: METAL1_TEXT,
    l_metal1_pin: METAL1_PIN,
    l_via1: VIA1,
    l_metal2: METAL2,
    l_metal2_label: METAL2_TEXT,
    l_metal2_pin: METAL2_PIN,
    l_abutment_box: PR_BOUNDARY,
}

output_writers = [GdsWriter(db_unit=db_unit, output_map=output_map)]

routing_layers = {
    l_ndiffusion: '',
    l_pdiffusion: '',
    l_poly: 'v',
    l_metal1: 'hv',
    l_metal2: 'hv',
}

# SG13G2 Layout Rules, section 5
min_spacing = {
    (l_ndiffusion, l_ndiffusion): 210,
    (l_pdiffusion, l_pdiffusion): 210,
    (l_ndiffusion, l_pdiffusion): 210,
    (l_nwell, l_nwell): 620,
    (l_nwell, l_pwell): 0,
    (l_pwell, l_pwell): 620,
    (l_poly, l_ndiffusion): 70,
    (l_poly, l_pdiffusion): 70,
    (l_poly, l_poly): 180,
    (l_poly, l_ndiff_contact): 110,
    (l_poly, l_pdiff_contact): 110,
    (l_poly_contact, l_ndiffusion): 140,
    (l_poly_contact, l_pdiffusion): 140,
    (l_ndiff_contact, l_ndiff_contact): 180,
    (l_pdiff_contact, l_pdiff_contact): 180,
    (l_poly_contact, l_poly_contact): 180,
    (l_ndiff_contact, l_poly_contact): 180,
    (l_pdiff_contact, l_poly_contact): 180,
    (l_metal1, l_metal1): 180,
    (l_via1, l_via1): 220,
    (l_metal2, l_metal2): 210,
}

pin_layer = l_metal1
power_layer = [l_metal1]

connectable_layers = {l_nwell}

wire_width = {
    l_poly: gate_length,
    l_metal1: 160,
    l_metal2: 200,
}
wire_width_horizontal = {
    l_poly: gate_length,
    l_metal1: 160,
    l_metal2: 200,
}

via_size = {
    l_poly_contact: 160,
    l_ndiff_contact: 160,
    l_pdiff_contact: 160,
    l_via1: 190,
}

minimum_width = {
    l_poly: gate_length,
    l_metal1: 160,
    l_metal2: 200,
}

# Metal1 encloses Cont by 0.05 um on every side, the endcap value of M1.c1.
minimum_enclosure = {
    (l_ndiffusion, l_ndiff_contact): 70,
    (l_pdiffusion, l_pdiff_contact): 70,
    (l_nplus, l_ndiff_contact): 70,
    (l_pplus, l_pdiff_contact): 70,
    (l_poly, l_poly_contact): 70,
    (l_metal1, l_ndiff_contact): 50,
    (l_metal1, l_pdiff_contact): 50,
    (l_metal1, l_poly_contact): 50,
    (l_metal1, l_via1): 50,
    (l_metal2, l_via1): 50,
    (l_nwell, l_pdiffusion): 310,
    (l_pwell, l_ndiffusion): 310,
}

minimum_notch = {
    l_ndiffusion: 210,
    l_pdiffusion: 210,
    l_poly: 180,
    l_metal1: 180,
    l_metal2: 210,
    l_nwell: 620,
}

min_area = {
    l_metal1: 90000,
    l_metal2: 144000,
}

# ROUTING COSTS
orientation_change_penalty = 100

weights_horizontal = {
    l_poly: 4,
    l_metal1: 1,
    l_metal2: 2,
}
weights_vertical = {
    l_poly: 2,
    l_metal1: 1,
    l_metal2: 2,
}

via_weights = {
    (l_metal1, l_ndiffusion): 500,
    (l_metal1, l_pdiffusion): 500,
    (l_metal1, l_poly): 500,
    (l_metal1, l_metal2): 2000,
}

multi_via = {
    (l_metal1, l_poly): 1,
    (l_metal1, l_metal2): 1,
}
