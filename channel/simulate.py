"""ngspice runs of the channel ladder"""

from pathlib import Path

import numpy as np

from channel import rlgc
from channel.make_ladder import NETLIST
from spice import ngspice
from spice.ngspice import SimulationError

BUILD = Path(__file__).resolve().parents[1] / "build" / "channel"


def run(name, body, folder=None, netlist=NETLIST):
    """Run one deck around the ladder in its own folder and return the folder."""
    folder = Path(folder) if folder else BUILD / name
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SimulationError(f"missing netlist {netlist}")
    ngspice.run_text(folder, name, f"* Channel {name}\n.include {netlist.resolve()}\n{body}\n.end\n")
    return folder


def ac(sweep="dec 50 1meg 20g", folder=None, netlist=NETLIST):
    """Differential S21 in 50 ohm per side: 1 V open-circuit per side, 50 ohm loads."""
    body = f"""
vp src_p 0 dc 0 ac 1
vn src_n 0 dc 0 ac 1 180
rsp src_p far_p 50
rsn src_n far_n 50
xchannel far_p far_n pad_p pad_n 0 channel
rlp pad_p 0 50
rln pad_n 0 50
.control
ac {sweep}
let out = v(pad_p) - v(pad_n)
wrdata ac.txt real(out) imag(out)
.endc
"""
    folder = run("ac", body, folder, netlist)
    data = np.loadtxt(folder / "ac.txt", ndmin=2)
    return data[:, 0], data[:, 1] + 1j * data[:, 3]


def pulse_pwl(ui=rlgc.UI, edge=rlgc.EDGE_20_80, amplitude=1.0, start=1e-9):
    ramp = edge / 0.6
    points = [(0, 0), (start, 0), (start + ramp, amplitude),
              (start + ui, amplitude), (start + ui + ramp, 0)]
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def pulse(ui=rlgc.UI, edge=rlgc.EDGE_20_80, start=1e-9, stop=12e-9, step=2e-12,
          folder=None, netlist=NETLIST):
    """Differential pulse response for a 1 V differential incident pulse.

    Each side has 1 V open circuit behind 50 ohm, so 0.5 V a side arrives at the
    line and the received differential voltage is S21 times 1 V.
    """
    positive = pulse_pwl(ui, edge, 1.0, start)
    negative = pulse_pwl(ui, edge, -1.0, start)
    body = f"""
vp src_p 0 pwl({positive})
vn src_n 0 pwl({negative})
rsp src_p far_p 50
rsn src_n far_n 50
xchannel far_p far_n pad_p pad_n 0 channel
rlp pad_p 0 50
rln pad_n 0 50
.option method=gear
.control
tran {step:g} {stop:g} 0 {step:g}
linearize
let out = v(pad_p) - v(pad_n)
wrdata pulse.txt out
.endc
"""
    folder = run("pulse", body, folder, netlist)
    data = np.loadtxt(folder / "pulse.txt", ndmin=2)
    return data[:, 0], data[:, 1]
