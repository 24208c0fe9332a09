# ----------------------------------------------------------------------------
# blockdecks.py   pump, filter and V-to-I decks of the model bench
# ----------------------------------------------------------------------------
import math
import re

import numpy as np

from . import bandwidth, oscillator, restore, spice
from .filterdecks import SHUNT, level, supply, wires
from .measure import MeasureError

NOISE_SWEEP = "dec 10 1e4 1e9"
PROBE       = 1e-6             # current pushed into a filter node for its impedance

# The bias block needs more Newton steps than the default at ff_cold and at ss,
# -40 C (pump bench), and its unused outputs each get their receiver's diode.
BIAS = """
.options itl1=1000 itl2=1000
Xbias bias_en ibias ibias_vtoi ibias_dcc vdd 0 bias
Nvtoi_load ibias_vtoi ibias_vtoi vdd vdd pmos_rvt nfin=8 l=20n
Ndcc_load  ibias_dcc  ibias_dcc  vdd vdd pmos_rvt nfin=4 l=20n
"""
PUMP = "Xpump up upb dn dnb en icp3 icp2 icp1 icp0 ibias vctrl vdd 0 pump\n"
STATES = {"up": (1, 0, 0, 1), "down": (0, 1, 1, 0), "both": (1, 0, 1, 0), "idle": (0, 1, 0, 1)}


def pump_inputs(vdd, code, state):
    """Sources of the pump's switch inputs, enable and code, in a given state."""
    values = dict(zip(("up", "upb", "dn", "dnb"), STATES[state]), en=1)
    values.update({f"icp{bit}": (code >> bit) & 1 for bit in range(4)})
    return "".join(level(node, value * vdd) for node, value in values.items())


def set_pump(vdd, code, state):
    """alter lines that move the pump to a code and a state."""
    values = dict(zip(("up", "upb", "dn", "dnb"), STATES[state]))
    values.update({f"icp{bit}": (code >> bit) & 1 for bit in range(4)})
    return [f"alter V{node} dc={value * vdd:.4f}" for node, value in values.items()]


# ---------------------------------------------------------------- pump table
# The kit's devices do not limit Newton's steps. From ngspice's own first guess the first
# point of a sweep ran off to NaN past gmin and source stepping (code 4, up on, 25 mV, ff at
# -40 C with passives +20 %), so every sweep starts from the idle pump's node voltages. A
# .nodeset is released once Newton converges, and the currents are the circuit's own.
GUESS_NODES = ("xpump.", "xbias.", "ibias")


def pump_circuit(here, code):
    """Bias and pump at code and idle, with vctrl from a source at mid-window."""
    vdd = here["vdd"]
    return (supply(here) + level("bias_en", vdd) + BIAS + pump_inputs(vdd, code, "idle")
            + f"Vctrl vctrl 0 {oscillator.MIDDLE}\n" + PUMP)


def node_voltages(log, prefixes):
    """Node voltages that 'print all' wrote into a log, for the nodes named with prefixes."""
    values = {}
    for node, text in re.findall(r"(?m)^([a-z_][\w.]*) = (\S+)\s*$", log):
        if not node.startswith(prefixes):
            continue
        try:
            values[node] = float(text)
        except ValueError:
            raise MeasureError(f"node {node} reads {text}, not a number") from None
        if not math.isfinite(values[node]):
            raise MeasureError(f"node {node} reads {text}, not a number")
    if not values:
        raise MeasureError(f"the log holds no voltage of a node named {' or '.join(prefixes)}")
    return values


def pump_guess(here, code):
    """.nodeset lines for the bias and pump nodes of the idle pump at code and mid-window."""
    log = spice.run("pump_guess", pump_circuit(here, code) + ".control\nop\nprint all\necho beatbench_end\n.endc\n",
                    folder=here["dir"])
    return "".join(f".nodeset v({node})={volts:.6g}\n" for node, volts in node_voltages(log, GUESS_NODES).items())


def pump_table(here, codes, sweep, idle_code):
    """Up and down current of each code over a vctrl sweep (start, stop, step), as
    {code: (vctrl, up, down)}, and the current that the pump pushes into vctrl at idle_code
    with both switches off, as (vctrl, current). vctrl takes the up current in at its
    positive terminal."""
    vdd, folder = here["vdd"], here["dir"]
    control = []
    for code, state in [(code, state) for code in codes for state in ("up", "down")] + [(idle_code, "idle")]:
        control += set_pump(vdd, code, state)
        control += [f"dc Vctrl {sweep[0]:.4f} {sweep[1]:.4f} {sweep[2]:.4f}", f"wrdata pump_{state}{code}.txt i(Vctrl)"]
    body = (pump_circuit(here, idle_code) + pump_guess(here, idle_code)
            + ".control\n" + "\n".join(control) + "\necho beatbench_end\n.endc\n")
    spice.run("pump_table", body, folder=folder)
    table = {}
    count = int(round((sweep[1] - sweep[0]) / sweep[2])) + 1
    for code in codes:
        up = spice.read_wrdata(folder / f"pump_up{code}.txt", ["current"])
        down = spice.read_wrdata(folder / f"pump_down{code}.txt", ["current"])
        if up["time"].size != count or not np.allclose(up["time"], down["time"]):
            raise MeasureError(f"the sweep of code {code} holds {up['time'].size} points, not {count}")
        table[code] = (up["time"], up["current"], -down["current"])
    idle = spice.read_wrdata(folder / f"pump_idle{idle_code}.txt", ["current"])
    return table, (idle["time"], idle["current"])


# ---------------------------------------------------------------- filter
def preset_impedance(here, vset):
    """Impedance matrix at (vctrl, c1) of the filter with preset high and vset held ideal."""
    vdd = here["vdd"]
    control = ["op", "echo base v $&v(vctrl)", "echo base c $&v(c1)",
               f"alter Iv dc = {PROBE}", "op", "echo into_v v $&v(vctrl)", "echo into_v c $&v(c1)",
               "alter Iv dc = 0", f"alter Ic dc = {PROBE}", "op", "echo into_c v $&v(vctrl)", "echo into_c c $&v(c1)"]
    body = (supply(here) + SHUNT + f"Vset vset 0 {vset}\n" + level("preset", vdd) + "Xfilter vctrl c1 vset preset vdd 0 filter\n"
            + "Iv 0 vctrl dc 0\nIc 0 c1 dc 0\n" + wires("vctrl", "preset")
            + ".control\n" + "\n".join(control) + "\necho beatbench_end\n.endc\n")
    log = spice.run("preset_model", body)
    base, into_v, into_c = (restore.echoed(log, tag) for tag in ("base", "into_v", "into_c"))
    if any(len(values) != 2 for values in (base, into_v, into_c)):
        raise MeasureError("the preset run did not report both nodes")
    return np.array([[into_v["v"] - base["v"], into_c["v"] - base["v"]],
                     [into_v["c"] - base["c"], into_c["c"] - base["c"]]]) / PROBE


def filter_admittance(here, frequencies):
    """Admittance of the filter at vctrl with preset low, at each frequency."""
    low, high = min(frequencies), max(frequencies)
    body = (supply(here) + SHUNT + f"Vset vset 0 {oscillator.MIDDLE}\n" + level("preset", 0.0)
            + f"Vctrl vctrl 0 dc {oscillator.MIDDLE} ac 1\nXfilter vctrl c1 vset preset vdd 0 filter\n"
            + f".control\nac dec 20 {low:g} {high:g}\nlet admittance = -i(Vctrl)\n"
            + "wrdata filter_ac.txt admittance\necho beatbench_end\n.endc\n")
    spice.run("filter_ac", body)
    response = bandwidth.read_ac(here["dir"] / "filter_ac.txt", ["admittance"])
    values = []
    for frequency in frequencies:
        index = int(np.argmin(np.abs(np.log(response["frequency"] / frequency))))
        if not np.isclose(response["frequency"][index], frequency, rtol=1e-3):
            raise MeasureError(f"the sweep holds no point at {frequency:g} Hz")
        values.append(response["admittance"][index])
    return values


# ---------------------------------------------------------------- noise
def noise_rows(path, names):
    """Noise spectra of a wrdata file, one vector a name, as (frequency, {name: PSD})."""
    table = spice.read_wrdata(path, names)
    return table["time"], {name: table[name] ** 2 for name in names}


def pump_noise(here, code, vctrl):
    """Output current noise PSD of the pump with both sources on, into vctrl held at vctrl."""
    vdd = here["vdd"]
    body = (supply(here) + level("bias_en", vdd) + BIAS + pump_inputs(vdd, code, "both")
            + f"Vctrl vctrl 0 dc {vctrl} ac 1\n" + PUMP + "Hsense sense 0 Vctrl 1\nRsense sense 0 1meg\n"
            + f".control\nnoise v(sense) Vctrl {NOISE_SWEEP}\nwrdata pump_noise.txt noise1.onoise_spectrum\n"
            + "echo beatbench_end\n.endc\n")
    spice.run("pump_noise", body)
    return noise_rows(here["dir"] / "pump_noise.txt", ["current"])


def vtoi_noise(band, holds, folder):
    """Noise of nfine less pfine referred to vctrl, with the ring nodes held at holds and
    vctrl driven without a source resistance, in V^2/Hz."""
    vdd = spice.corner()["vdd"]
    body = oscillator.deck("vtoi_noise", vdd, [band], [oscillator.MIDDLE], [1e-9], 1e-9,
                           guess=oscillator.operating_guess(folder, vdd))
    body = body[:body.index(".control")]
    for pattern, line in ((r"(?m)^Ven .*$", "Ven   en_source 0 {vdd}"),
                          (r"(?m)^Vvctrl .*$", f"Vvctrl vctrl_source 0 dc {oscillator.MIDDLE} ac 1"),
                          (r"(?m)^Rvctrl .*$", "Rvctrl vctrl_source vctrl 1m")):
        body, count = re.subn(pattern, line, body)
        if count != 1:
            raise spice.SimulationError(f"the oscillator deck holds {count} lines matching {pattern}")
    holding = [f"Vhold{index} xdco.{node} 0 dc {volts:.6f}"
               for index, (node, volts) in enumerate(zip(oscillator.RING_NODES, holds))]
    holding.append("Ediff diff 0 nfine pfine 1")
    control = [".control", f"noise v(diff) Vvctrl {NOISE_SWEEP}", "wrdata vtoi_noise.txt noise1.inoise_spectrum",
               "echo beatbench_end", ".endc"]
    spice.run("vtoi_noise", "\n".join([body, *holding, *control]), folder=folder)
    return noise_rows(folder / "vtoi_noise.txt", ["voltage"])
