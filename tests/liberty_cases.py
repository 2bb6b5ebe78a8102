def constraint_group(kind, rise, fall, template="scalar"):
    """A Liberty timing group of D against CLK with one rise and one fall constraint."""
    return (f'            timing () {{\n                related_pin : "CLK";\n                timing_type : "{kind}";\n'
            f'                rise_constraint ("{template}") {{ values ("{rise}"); }}\n'
            f'                fall_constraint ("{template}") {{ values ("{fall}"); }}\n            }}\n')
