#!/usr/bin/env python3
"""Types out the trim DAC's unit instances of gastrimamp_input.spice, one line a unit."""


def unit_lines():
    blocks = []
    for bit in range(6):
        blocks.append("\n".join(
            f"xb{bit}u{unit} VDDA ubias pbias t{bit} t{bit}b mirror v1 gastrimamp_dac_unit"
            for unit in range(2 ** bit)))
    return "\n\n".join(blocks) + "\n"


if __name__ == "__main__":
    print(unit_lines(), end="")
