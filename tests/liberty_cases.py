def constraint_group(kind, rise, fall, template="scalar"):
    """A Liberty timing group of D against CLK with one rise and one fall constraint."""
    return (f'            timing () {{\n                related_pin : "CLK";\n                timing_type : "{kind}";\n'
            f'                rise_constraint ("{template}") {{ values ("{rise}"); }}\n'
            f'                fall_constraint ("{template}") {{ values ("{fall}"); }}\n            }}\n')


def sync_library(folder, *groups, cell="case_sync", output=""):
    """A tt Liberty file holding one synchroniser, its constraint groups on D and output's lines on Q."""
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
        pin ("Q") {{
            direction : "output";
{output}        }}
    }}
}}
""")
    return path
