"""The line's code ports and the levels the logic puts on them, the one place they are mapped.

Coarse: c0..c3 the band, cb0..cb3 its complement, shared by the four stages. Fine: one code F
of the logic, stage i at floor((F + i)/4) clamped to 0..127; bits 3..6 of a stage's code are its
binary DCVs (fnb, active low: a 0 turns the unit on), its low three bits the count of tri-state
units on (ft, with ftb the complement). A unit on adds delay."""

STAGES = 4
STAGE_MAX_CODE = 127
F_MAX_CODE = 4 * STAGE_MAX_CODE
FINE_BINARY = "fnb"

CODE_PORTS = ([f"c{bit}" for bit in range(4)] + [f"cb{bit}" for bit in range(4)]
              + [f"{kind}{stage}_{bit}" for stage in range(STAGES)
                 for kind, bits in ((FINE_BINARY, 4), ("ft", 7), ("ftb", 7))
                 for bit in range(bits)])


def stage_code(f_code, stage):
    return min(STAGE_MAX_CODE, (f_code + stage) // 4)


def code_levels(band, f_code):
    """Level (0/1) of every code port, by port name, in the line's port order."""
    levels = {}
    for bit in range(4):
        levels[f"c{bit}"] = (band >> bit) & 1
        levels[f"cb{bit}"] = 1 - levels[f"c{bit}"]
    for stage in range(STAGES):
        code = stage_code(f_code, stage)
        for bit in range(4):
            levels[f"{FINE_BINARY}{stage}_{bit}"] = 1 - ((code >> (3 + bit)) & 1)
        for unit in range(7):
            on = 1 if (code & 7) > unit else 0
            levels[f"ft{stage}_{unit}"] = on
            levels[f"ftb{stage}_{unit}"] = 1 - on
    return {port: levels[port] for port in CODE_PORTS}
