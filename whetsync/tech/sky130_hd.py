# lclayout technology for one sky130_fd_sc_hd row.
# lclayout's metal1 is li1, its via1 is mcon and its metal2 is met1. Its contacts are licon1.
# Lengths are in nm.

from lclayout.layout.layers import *
from lclayout.writer.gds_writer import GdsWriter

db_unit = 1e-9
transistor_channel_width_sizing = 1

# GDS LAYERS
nwell = (64, 20)
diff = (65, 20)
poly = (66, 20)
licon1 = (66, 44)
li1 = (67, 20)
li1_label = (67, 5)
li1_pin = (67, 16)
mcon = (67, 44)
met1 = (68, 20)
met1_label = (68, 5)
met1_pin = (68, 16)
pr_boundary = (235, 4)

# The post-pass tells n from p diffusion by the n-well, so both go to diff.
output_map = {
    l_ndiffusion: diff,
    l_pdiffusion: diff,
    l_nwell: nwell,
    l_poly: poly,
    l_poly_contact: licon1,
    l_ndiff_contact: licon1,
    l_pdiff_contact: licon1,
    l_metal1: li1,
    l_metal1_label: li1_label,
    l_metal1_pin: li1_pin,
    l_via1: mcon,
    l_metal2: met1,
    l_metal2_label: met1_label,
    l_metal2_pin: met1_pin,
    l_abutment_box: pr_boundary,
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

# KIT LAYERS ADDED BY THE POST-PASS
tap = (65, 44)
nsdm = (93, 44)
psdm = (94, 20)
hvtp = (78, 44)
npc = (95, 20)
areaid_sc = (81, 4)
nwell_label = (64, 5)
pwell_label = (64, 59)
pwell_pin = (122, 16)

# DEVICES
# lclayout takes the channel type from the first letter of the model name.
device_models = {
    'sky130_fd_pr__nfet_01v8': 'nmos',
    'sky130_fd_pr__pfet_01v8_hvt': 'pmos',
    'sky130_fd_pr__pfet_01v8': 'pmos',
}
hvt_models = {'sky130_fd_pr__pfet_01v8_hvt'}

# ROW OUTLINE AND KIT RULES FOR THE POST-PASS
site_width = 460
met1_rail_width = 480
rail_mcon_x0 = 230                      # first mcon centre on a rail, then one per site
nwell_box_y = (1305, 2910)              # as hd, so the well merges with neighbours
nwell_overhang_x = 190
nsdm_bottom = -190
psdm_top = 2910
implant_enclosure_of_diff = 125         # nsd.5a, psd.5a
implant_min_width = 380                 # nsd.1, psd.1
hvtp_enclosure_of_diff = 180            # hvtp.4
hvtp_min_width = 380                    # hvtp.1
npc_enclosure_of_licon = 100            # npc.5
npc_min_width = 270                     # npc.1
psdm_to_poly_licon = 110                # licon.9
li1_licon_end_enclosure = 80            # li.5
poly_licon_end_enclosure = 80           # licon.8a
met1_mcon_end_enclosure = 60            # m1.5
li1_min_area = 56100                    # li.6, nm2
met1_min_area = 83000                   # m1.6, nm2
