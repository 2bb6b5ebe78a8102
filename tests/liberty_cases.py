def constraint_group(kind, rise, fall, template="scalar"):
    """A Liberty timing group of D against CLK with one rise and one fall constraint."""
    return (f'            timing () {{\n                related_pin : "CLK";\n                timing_type : "{kind}";\n'
            f'                rise_constraint ("{template}") {{ values ("{rise}"); }}\n'
            f'                fall_constraint ("{template}") {{ values ("{fall}"); }}\n            }}\n')


def release_group(kind, rise, related="CLK"):
    """A Liberty timing group of RESET_B's release against CLK."""
    return (f'            timing () {{\n                related_pin : "{related}";\n                timing_type : "{kind}";\n'
            f'                rise_constraint ("scalar") {{ values ("{rise}"); }}\n            }}\n')


def width_group(low, related="RESET_B"):
    """A Liberty min_pulse_width group of a low pulse on RESET_B."""
    return (f'            timing () {{\n                related_pin : "{related}";\n                timing_type : "min_pulse_width";\n'
            f'                fall_constraint ("scalar") {{ values ("{low}"); }}\n            }}\n')


def sync_library(folder, *groups, cell="case_sync", output="", reset=None):
    """A tt Liberty file holding one synchroniser, its constraint groups on D and output's lines on
    Q, and where reset is a list of groups, a pin RESET_B that holds them."""
    pin = "" if reset is None else f'''        pin ("RESET_B") {{
            direction : "input";
{"".join(reset)}        }}
'''
    path = folder / "whetsync__tt_025C_1v80.lib"
    path.write_text(f"""library ("whetsync__tt_025C_1v80") {{
    cell ("{cell}") {{
        pin ("CLK") {{
            direction : "input";
            clock : "true";
        }}
        pin ("D") {{
            direction : "input";
{"".join(groups)}        }}
{pin}        pin ("Q") {{
            direction : "output";
{output}        }}
    }}
}}
""")
    return path
