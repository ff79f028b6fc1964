import os
from dataclasses import dataclass

import numpy as np

from elm_shield.characterise import config

MAX_STEP = 10e-12              # every transient states it, or a smaller one
EDGE_STEPS = 4                 # least steps across an output edge of the kit's reference cell
LEAST_STEP = 1e-12
PRE_EDGE = 100e-12             # DC start before the first edge
SETTLE_FLOOR = 200e-12         # added to every window after the output's own settling
OPTIONS = ".option method=gear reltol=1e-4"


class DeckError(ValueError):
    pass


@dataclass(frozen=True)
class Edge:
    """One input edge: where its threshold crossing lies and the PWL points around it."""
    centre: float
    times: tuple
    levels: tuple

    @property
    def start(self):
        return self.times[0]

    @property
    def end(self):
        return self.times[-1]


def edge_shape(waveform, thresholds, rising, slew):
    """Times of the driver waveform about its threshold crossing, scaled so its slew thresholds lie slew apart."""
    times = np.array([point[0] for point in waveform])
    shares = np.array([point[1] for point in waveform])
    if rising:
        marks = (thresholds.lower_rise, thresholds.input_rise, thresholds.upper_rise)
    else:
        marks = tuple(1 - mark for mark in (thresholds.lower_fall, thresholds.input_fall, thresholds.upper_fall))
    lower, middle, upper = np.interp(marks, shares, times)
    if upper == lower:
        raise DeckError("the waveform does not move between the slew thresholds")
    scaled = (times - middle) * slew * thresholds.derate / abs(upper - lower)
    return scaled, shares


def make_edge(waveform, thresholds, rising, slew, centre, vdd):
    scaled, shares = edge_shape(waveform, thresholds, rising, slew)
    levels = shares * vdd if rising else (1 - shares) * vdd
    return Edge(centre, tuple(centre + scaled), tuple(levels))


def pwl_points(start_level, edges):
    points = [(0.0, start_level)]
    for edge in edges:
        points += list(zip(edge.times, edge.levels))
    return points


def pwl_text(points):
    # ngspice takes a PWL whose times go back without a word, and drives another waveform.
    back = next((later for earlier, later in zip(points, points[1:]) if later[0] < earlier[0]), None)
    if back is not None:
        raise DeckError(f"PWL times go back at {back[0]:.6e} s")
    return " ".join(f"{time:.6e} {volts:.6g}" for time, volts in points)


def node(port):
    return port.lower()


def source(port):
    return f"v{node(port)}"


def subcircuit_ports(netlist, cell):
    """The port order of the cell's .subckt line in an extracted netlist."""
    if not os.path.isfile(netlist):
        raise DeckError(f"{netlist}: extracted netlist not found (run signoff extract)")
    ports = None
    with open(netlist) as handle:
        for line in handle:
            words = line.split()
            if ports is not None:
                # A long port list goes on over '+' lines.
                if not line.startswith("+"):
                    return ports
                ports += line[1:].split()
            elif len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
                ports = words[2:]
    if ports is not None:
        return ports
    raise DeckError(f"{netlist}: no .subckt {cell}")


def header(title, corner, netlist):
    models = os.path.join(config.pdk_root(), config.MODELS)
    # Only the low-voltage MOS section is loaded: our cells hold no other
    # device, and each extra section costs model-loading time in every run.
    return [f"* {title}", f".lib {models}/cornerMOSlv.lib mos_{corner.process}", f".temp {corner.temp:g}",
            f".param vdd={corner.vdd:g}", f'.include "{os.path.abspath(netlist)}"', OPTIONS]


def instance(cell, ports, supplies=("VDD", "VSS")):
    missing = [port for port in list(cell.inputs) + list(cell.outputs) + list(supplies) if port not in ports]
    if missing:
        raise DeckError(f"{cell.name}: the netlist has no port {', '.join(missing)}")
    return f"xdut {' '.join(node(port) for port in ports)} {cell.name}"
