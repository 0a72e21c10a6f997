"""First cells of the digital input pins, as the sequencer's netlist and the pins bench place them."""

from pathlib import Path

from .waveform import MeasurementError

# kit cells that the stock flow put at each sequencer port
SEQUENCER_CELLS = {
    "clk": {"sky130_fd_sc_hd__clkbuf_2"},
    "pd": {"sky130_fd_sc_hd__clkdlybuf4s50_1"},
    "count0": {"sky130_fd_sc_hd__clkdlybuf4s25_1"},
    "count1": {"sky130_fd_sc_hd__clkdlybuf4s25_1"},
    "count2": {"sky130_fd_sc_hd__clkdlybuf4s25_1"},
    "count3": {"sky130_fd_sc_hd__clkdlybuf4s25_1"},
    "bias_ext": set(),
}

# outputs of the pins bench's first cells, for each pin
FIRST_CELL_OUTPUTS = {
    "clk": ["v(clk_buffer)"],
    "pd": ["v(pd_hold)", "v(xbias_pd.pdb)", "v(xota_pd.pdb)"],
    "count0": ["v(count_buffer)"],
    "count1": ["v(count_buffer)"],
    "count2": ["v(count_buffer)"],
    "count3": ["v(count_buffer)"],
    "bias_ext": ["v(xbias_ext.bias_extb)"],
}

SUPPLY_NETS = {"vdd", "vss", "vpwr", "vgnd", "vpb", "vnb"}


def instances(path):
    """(nodes, subcircuit) of every X line of a SPICE netlist, continuations joined."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = []
    for line in lines:
        tokens = line.split("$")[0].split()
        if tokens and tokens[0][0] in "xX":
            if len(tokens) < 3:
                raise MeasurementError(f"{path}: garbled instance '{line.strip()[:60]}'")
            found.append(([token.lower() for token in tokens[1:-1]], tokens[-1]))
    return found


def receivers(path, net):
    """Subcircuits with an input on the net: every node but the last, which is the output."""
    net = net.lower()
    return {cell for nodes, cell in instances(path) if net in nodes[:-1] and net not in SUPPLY_NETS}


def check_sequencer(path):
    """Fails where the flow's netlist puts other cells at the ports than the bench measures."""
    for pin, expected in SEQUENCER_CELLS.items():
        found = receivers(path, pin)
        if found != expected:
            raise MeasurementError(
                f"{path}: {pin} feeds {sorted(found) or 'nothing'}, the pins bench measures {sorted(expected) or 'nothing'}")
