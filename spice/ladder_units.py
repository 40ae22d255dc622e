#!/usr/bin/env python3
"""Types out the res_high_po units of the gain ladder in gastrimamp_pga.spice, one line a unit."""

UNIT = "VSS sky130_fd_pr__res_high_po_5p73 l=35"

# Segments from the top of the ladder down: upper tap, lower tap, units in series
SEGMENTS = [
    ("ltop", "tap2", 32),
    ("tap2", "tap4", 16),
    ("tap4", "tap8", 8),
    ("tap8", "tap16", 4),
    ("tap16", "tap32", 2),
    ("tap32", "tap64", 1),
]


def unit_lines():
    blocks = []
    for upper, lower, count in SEGMENTS:
        stem = f"xr{upper.removeprefix('l')}"
        nodes = [upper] + [f"{upper}_{k}" for k in range(1, count)] + [lower]
        blocks.append("\n".join(
            f"{stem}_{k + 1} {nodes[k]} {nodes[k + 1]} {UNIT}" for k in range(count)))

    # Rg: two series pairs in parallel, one unit's resistance with half its mismatch
    blocks.append("\n".join([
        f"xrg_1 tap64 rg_a {UNIT}",
        f"xrg_2 rg_a PGA_REF {UNIT}",
        f"xrg_3 tap64 rg_b {UNIT}",
        f"xrg_4 rg_b PGA_REF {UNIT}",
    ]))
    return "\n\n".join(blocks) + "\n"


if __name__ == "__main__":
    print(unit_lines(), end="")
