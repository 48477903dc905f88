#!/usr/bin/env python3
"""Write a yosys JSON netlist of the kit's standard cells as an XSPICE event-driven subcircuit.

Usage: netlist_to_xspice.py NETLIST.json CELLS.spice OUT.spice [TOP]

The subcircuit has the ports of the transistor one (netlist_to_spice.py) and the suffix
_xspice. Every gate and flip-flop becomes XSPICE digital primitives with the same function.
A combinational cell that drives an output port stays the kit's transistor cell, fed through
a dac_bridge, so that the analog blocks see the kit's output stage; other output ports come
from a dac_bridge and input ports go through an adc_bridge at half the supply.
"""

import sys
from pathlib import Path

from netlist_to_spice import SUPPLIES, cell_pins, load_module, net_names, single_bit_ports

# DELAYS
# typical figures of the kit's _1 cells with a light load; the stage is timed by its clock
GATE_DELAY = "60p"
CLOCK_TO_Q = "150p"

MODELS = f""".model xs_adc adc_bridge(in_low={{0.4*vdd}} in_high={{0.6*vdd}} rise_delay=10p fall_delay=10p)
.model xs_dac dac_bridge(out_low=0 out_high={{vdd}} out_undef={{0.5*vdd}} t_rise=50p t_fall=50p)
.model xs_inv d_inverter(rise_delay={GATE_DELAY} fall_delay={GATE_DELAY})
.model xs_and d_and(rise_delay={GATE_DELAY} fall_delay={GATE_DELAY})
.model xs_nand d_nand(rise_delay={GATE_DELAY} fall_delay={GATE_DELAY})
.model xs_or d_or(rise_delay={GATE_DELAY} fall_delay={GATE_DELAY})
.model xs_nor d_nor(rise_delay={GATE_DELAY} fall_delay={GATE_DELAY})
.model xs_xnor d_xnor(rise_delay={GATE_DELAY} fall_delay={GATE_DELAY})
.model xs_dff d_dff(clk_delay={CLOCK_TO_Q} reset_delay={CLOCK_TO_Q} ic=0)
.model xs_high d_pullup(load=1f)"""

# CELL FUNCTIONS
# type: (output pin, list of (model, input pins, output pin)); "t" is an inner net
GATES = {
    "sg13g2_inv_1": ("Y", [("xs_inv", ["A"], "Y")]),
    "sg13g2_and2_1": ("X", [("xs_and", ["A", "B"], "X")]),
    "sg13g2_and3_1": ("X", [("xs_and", ["A", "B", "C"], "X")]),
    "sg13g2_nand2_1": ("Y", [("xs_nand", ["A", "B"], "Y")]),
    "sg13g2_nand3_1": ("Y", [("xs_nand", ["A", "B", "C"], "Y")]),
    "sg13g2_nand4_1": ("Y", [("xs_nand", ["A", "B", "C", "D"], "Y")]),
    "sg13g2_nor2_1": ("Y", [("xs_nor", ["A", "B"], "Y")]),
    "sg13g2_xnor2_1": ("Y", [("xs_xnor", ["A", "B"], "Y")]),
    # Y = !((A1 | A2) & B1)
    "sg13g2_o21ai_1": ("Y", [("xs_or", ["A1", "A2"], "t"), ("xs_nand", ["t", "B1"], "Y")]),
    # Y = !((A1 & A2) | B1)
    "sg13g2_a21oi_1": ("Y", [("xs_and", ["A1", "A2"], "t"), ("xs_nor", ["t", "B1"], "Y")]),
}


def convert(netlist_path, spice_path, out_path, top):
    module = load_module(netlist_path, top)
    pins = cell_pins(spice_path)
    names = net_names(module)
    ports = single_bit_ports(module)
    inputs = [bit for _, direction, bit in ports if direction == "input"]
    output_bits = {bit for _, direction, bit in ports if direction != "input"}

    def bit_of(label, cell, pin):
        if pin not in cell["connections"]:
            raise SystemExit(f"{label}: pin {pin} of {cell['type']} is not connected")
        (bit,) = cell["connections"][pin]
        if isinstance(bit, str):
            raise SystemExit(f"{label}: pin {pin} is tied to constant '{bit}'; map constants to tie cells")
        names.setdefault(bit, f"n{bit}")
        return bit

    def digital(bit):
        return f"d_{names[bit]}"

    # the digital side names every net d_<net>; the analog side keeps the net's own name
    lines, analog_cells, to_analog = [], [], set()
    for index, (label, cell) in enumerate(module["cells"].items(), start=1):
        kind = cell["type"]
        if kind in GATES:
            out, parts = GATES[kind]
            out_bit = bit_of(label, cell, out)
            if out_bit in output_bits:
                if kind not in pins:
                    raise SystemExit(f"{label}: cell {kind} is not in {spice_path}")
                nodes = []
                for pin in pins[kind]:
                    if pin in SUPPLIES:
                        nodes.append(SUPPLIES[pin])
                        continue
                    bit = bit_of(label, cell, pin)
                    nodes.append(names[bit])
                    if bit != out_bit:
                        to_analog.add(bit)
                analog_cells.append(f"x{index} {' '.join(nodes)} {kind}")
                continue
            for part, (model, part_ins, part_out) in enumerate(parts):
                nets = [f"d_t{index}" if pin == "t" else digital(bit_of(label, cell, pin)) for pin in part_ins]
                target = f"d_t{index}" if part_out == "t" else digital(out_bit)
                lines.append(f"a{index}_{part} [{' '.join(nets)}] {target} {model}")
        elif kind == "sg13g2_dfrbpq_1":
            q = bit_of(label, cell, "Q")
            d = digital(bit_of(label, cell, "D"))
            clk = digital(bit_of(label, cell, "CLK"))
            reset_b = digital(bit_of(label, cell, "RESET_B"))
            lines.append(f"a{index} {d} {clk} NULL ~{reset_b} {digital(q)} NULL xs_dff")
            if q in output_bits:
                to_analog.add(q)
        elif kind == "sg13g2_tiehi":
            lines.append(f"a{index} {digital(bit_of(label, cell, 'L_HI'))} xs_high")
        else:
            raise SystemExit(f"{label}: no XSPICE form for cell {kind}")

    bridges = [f"a_in [{' '.join(names[bit] for bit in inputs)}] [{' '.join(digital(bit) for bit in inputs)}] xs_adc"]
    if to_analog:
        nets = sorted(to_analog, key=lambda bit: names[bit])
        bridges.append(f"a_out [{' '.join(digital(bit) for bit in nets)}] [{' '.join(names[bit] for bit in nets)}] xs_dac")

    text = [f"* Generated by tools/netlist_to_xspice.py from {netlist_path}; do not edit",
            f".subckt {top}_xspice {' '.join(name for name, _, _ in ports)} vdd vss", MODELS, *bridges, *lines, *analog_cells,
            f".ends {top}_xspice", ""]
    Path(out_path).write_text("\n".join(text))


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5):
        raise SystemExit(__doc__)
    convert(sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4] if len(sys.argv) == 5 else "todra_ctrl")
