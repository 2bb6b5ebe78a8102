from lclayout.layout.layers import *
from lclayout.writer.gds_writer import GdsWriter

from whetsync import kit

db_unit = 1e-9
transistor_channel_width_sizing = 1

# OUTPUT
# lclayout's metal1 is li1, its via1 is mcon and its metal2 is met1, and its contacts are licon1.
# Both diffusions go to diff, as the kit draws them.
output_map = {
    l_ndiffusion: kit.DIFF,
    l_pdiffusion: kit.DIFF,
    l_nwell: kit.NWELL,
    l_poly: kit.POLY,
    l_poly_contact: kit.LICON,
    l_ndiff_contact: kit.LICON,
    l_pdiff_contact: kit.LICON,
    l_metal1: kit.LI1,
    l_metal1_label: kit.LI1_LABEL,
    l_metal1_pin: kit.LI1_PIN,
    l_via1: kit.MCON,
    l_metal2: kit.MET1,
    l_metal2_label: kit.MET1_LABEL,
    l_metal2_pin: kit.MET1_PIN,
    l_abutment_box: kit.PR_BOUNDARY,
}

output_writers = [
    GdsWriter(db_unit=db_unit, output_map=output_map),
]

routing_layers = {
    l_ndiffusion: '',
    l_pdiffusion: '',
    l_poly: 'hv',
    l_metal1: 'hv',
    l_metal2: 'hv',
}

# ROW
# Lengths from here on are in nm.
unit_cell_width = 690           # gate pitch, two gates in three 0.46 um sites
unit_cell_height = 2720
gate_length = 150
gate_extension = 130            # poly.8
transistor_offset_y = 235       # diffusion to the row edge, as in hd

routing_grid_pitch_x = unit_cell_width // 2
routing_grid_pitch_y = 340
grid_offset_x = routing_grid_pitch_x
grid_offset_y = 0
grid_ys = list(range(0, unit_cell_height + 1, routing_grid_pitch_y))

power_rail_width = 170          # li1 rail; the post-pass adds hd's 0.48 um met1 rail over it
power_layer = [l_metal1]
pin_layer = l_metal1

connectable_layers = {l_nwell}

minimum_gate_width_nfet = 420
minimum_gate_width_pfet = 420
minimum_pin_width = 170

# RULES
min_spacing = {
    (l_ndiffusion, l_ndiffusion): 270,
    (l_pdiffusion, l_pdiffusion): 270,
    (l_ndiffusion, l_pdiffusion): 270,
    (l_ndiffusion, l_poly_contact): 190,    # licon.14
    (l_pdiffusion, l_poly_contact): 190,
    (l_nwell, l_nwell): 1270,
    (l_nwell, l_pwell): 0,
    (l_pwell, l_pwell): 0,
    (l_poly, l_ndiffusion): 75,
    (l_poly, l_pdiffusion): 75,
    (l_poly, l_poly): 210,
    (l_poly, l_ndiff_contact): 55,          # licon.11
    (l_poly, l_pdiff_contact): 55,
    (l_poly_contact, l_poly_contact): 170,
    (l_ndiff_contact, l_ndiff_contact): 170,
    (l_pdiff_contact, l_pdiff_contact): 170,
    (l_ndiff_contact, l_poly_contact): 170,
    (l_pdiff_contact, l_poly_contact): 170,
    (l_metal1, l_metal1): 170,
    (l_via1, l_via1): 190,
    (l_metal2, l_metal2): 140,
    # lclayout checks routing nodes only against other layers, so the 0.48 um met1 rails are
    # kept clear through the row-edge marker: a 0.23 um mcon pad ends 0.14 um from the rail.
    (l_metal2, l_border_vertical): 425,
}

wire_width = {
    l_ndiffusion: 170,
    l_pdiffusion: 170,
    l_poly: 150,
    l_metal1: 170,
    l_metal2: 140,
}
wire_width_horizontal = dict(wire_width)

via_size = {
    l_poly_contact: 170,
    l_ndiff_contact: 170,
    l_pdiff_contact: 170,
    l_via1: 170,
}

minimum_width = {
    l_poly: 150,
    l_metal1: 170,
    l_metal2: 140,
}

minimum_enclosure = {
    (l_ndiffusion, l_ndiff_contact): 100,   # puts the first contact row where li1 can end 0.08 um past it
    (l_pdiffusion, l_pdiff_contact): 100,
    (l_poly, l_poly_contact): 50,           # licon.8
    (l_metal1, l_ndiff_contact): 0,
    (l_metal1, l_pdiff_contact): 0,
    (l_metal1, l_poly_contact): 0,
    (l_metal1, l_via1): 0,
    (l_metal2, l_via1): 30,                 # m1.4; at 0.06 (m1.5) lclayout joins an input through two pins
    (l_nwell, l_pdiffusion): 180,           # diff.8
}

minimum_notch = {
    l_ndiffusion: 270,
    l_pdiffusion: 270,
    l_poly: 210,
    l_metal1: 170,
    l_metal2: 140,
    l_nwell: 1270,
}

# The post-pass meets li.6 and m1.6. lclayout's own fix, an SMT search, can run for minutes.
min_area = {}

# ROUTING COSTS
orientation_change_penalty = 100

weights_horizontal = {
    l_poly: 2,
    l_metal1: 1,
    l_metal2: 4,
}
weights_vertical = {
    l_poly: 2,
    l_metal1: 1,
    l_metal2: 4,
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

# DEVICES
# lclayout takes the channel type from the first letter of the model name.
device_models = {
    'sky130_fd_pr__nfet_01v8': 'nmos',
    'sky130_fd_pr__pfet_01v8_hvt': 'pmos',
    'sky130_fd_pr__pfet_01v8': 'pmos',
}
hvt_models = {'sky130_fd_pr__pfet_01v8_hvt'}
