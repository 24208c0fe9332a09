# ----------------------------------------------------------------------------
# bias.py   bias currents, start-up, compliance and power
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from beatbench import spice, timing  # noqa: E402
from beatbench.measure import crossings  # noqa: E402

# ---------------------------------------------------------------- settings
NOMINAL_UA = {"icp": 4.5, "ivtoi": 10.0, "idcc": 5.0}
PORTS      = {"icp": "ibias_cp", "ivtoi": "ibias_vtoi", "idcc": "ibias_dcc"}
LOAD_FINS  = {"icp": 8, "ivtoi": 16, "idcc": 8}
EN_RISE    = 20e-9
EN_FALL    = 620e-9
STOP       = 700e-9
RAMP       = 1e-6
RAMP_STOP  = 1.4e-6
RECEIVER_V = (0.35, 0.45)

# Every node gets 10 Gohm to ground. Without it the ASAP7 operating point at ff_cold
# ends in NaN once the stacks are off, and the leak is 0.01 % of the smallest current.
# The default chgtol of 10 fC is ten times a node's whole charge here, and the en edge
# then fails on a time step too small.
CONVERGENCE = ".options method=trap rshunt=1e10 chgtol=1e-18"


def ns(seconds):
    return f"{seconds * 1e9:.4f}n"


def loads():
    """Receivers' PMOS diodes, two fins deep, each fed from its own ammeter."""
    lines = []
    for name, fins in LOAD_FINS.items():
        port = PORTS[name]
        lines += [f"V{name} vload {name}_top 0",
                  f"N{name}a {port} {port} {name}_mid {name}_top pmos_rvt nfin={fins} l=20n",
                  f"N{name}b {name}_mid {port} {name}_top {name}_top pmos_rvt nfin={fins} l=20n",
                  f"C{name} {port} vss 2f"]
    return "\n".join(lines)


def enable_driver(pulse):
    """en from a source through 2 kohm and two kit inverters, as the sequencer drives it."""
    return "\n".join([
        f"Vpulse pulse 0 {pulse}",
        "Rsource pulse drive 2k",
        "Nd1p mid drive vdd vdd pmos_rvt nfin=2 l=20n",
        "Nd1n mid drive vss vss nmos_rvt nfin=2 l=20n",
        "Nd2p en mid vdd vdd pmos_rvt nfin=2 l=20n",
        "Nd2n en mid vss vss nmos_rvt nfin=2 l=20n",
        "Cdrive drive vss 0.5f",
        "Cmid mid vss 0.5f",
        "Cen en vss 1f"])


def startup(corner):
    """Transient from en low through en high and back, with the receivers' diodes as loads."""
    vdd = corner["vdd"]
    body = f"""
{CONVERGENCE}
Vsupply vdd 0 {{vdd}}
Vbias vdd vbias_pin 0
Vloads vload 0 {{vdd}}
Vground vss 0 0
{enable_driver(f"pwl(0 0 {ns(EN_RISE)} 0 {ns(EN_RISE + 20e-12)} {vdd} {ns(EN_FALL)} {vdd} {ns(EN_FALL + 20e-12)} 0)")}
{loads()}
Xbias en ibias_cp ibias_vtoi ibias_dcc vbias_pin vss bias
.control
tran 0.1n {ns(STOP)} 0 0.5n
wrdata startup.txt i(Vicp) i(Vivtoi) i(Vidcc) i(Vbias) v(en)
echo beatbench_end
.endc
"""
    spice.run("bias_startup", body)
    data = spice.read_wrdata(corner["dir"] / "startup.txt", ["icp", "ivtoi", "idcc", "ibias", "en"], stop=STOP)
    time = data["time"]
    figures = {}

    # settled currents and start-up, from en crossing mid-supply
    en_high = EN_RISE + timing.edge_delay([EN_RISE], crossings(time, data["en"], vdd / 2, "rise"), 2e-9)[0]
    window = (EN_FALL - 100e-9, EN_FALL - 10e-9)
    on = time < EN_FALL
    startup_times = []
    for name in NOMINAL_UA:
        current = data[name]
        final = timing.window_mean(time, current, *window)
        if final <= 0:
            raise spice.SimulationError(f"{name} is {final:.3g} A, so the output sources no current")
        figures[f"{name}_ua"] = final * 1e6
        figures[f"{name}_ratio"] = final * 1e6 * corner["rscale"] / NOMINAL_UA[name]
        startup_times.append(timing.settle_time(time[on], current[on], en_high, final) * 1e9)
    figures["startup_ns"] = max(startup_times)

    # power of the bias and of the currents that it sets in the receivers
    own = timing.window_mean(time, data["ibias"], *window)
    outputs = sum(figures[f"{name}_ua"] for name in NOMINAL_UA) * 1e-6
    figures["power_uw"] = (own + outputs) * vdd * 1e6
    figures["own_power_uw"] = own * vdd * 1e6

    # off before en rises, and 50 to 80 ns after it falls while the receivers' diodes discharge
    before, after = (EN_RISE - 15e-9, EN_RISE - 1e-9), (STOP - 30e-9, STOP - 1e-9)
    figures["off_na"] = 1e9 * max(abs(timing.window_mean(time, data[name], *before)) for name in NOMINAL_UA)
    figures["off_after_na"] = 1e9 * max(abs(timing.window_mean(time, data[name], *after)) for name in NOMINAL_UA)
    figures["off_supply_na"] = 1e9 * abs(timing.window_mean(time, data["ibias"], *before))
    return figures


def supply_ramp(corner, settled):
    """en held high while the supply ramps from zero, the case a self-biased loop can miss."""
    vdd = corner["vdd"]
    ramp = f"pwl(0 0 {ns(RAMP)} {vdd})"
    body = f"""
{CONVERGENCE}
Vsupply vdd 0 {ramp}
Vbias vdd vbias_pin 0
Vloads vload 0 {ramp}
Vground vss 0 0
{enable_driver(ramp)}
{loads()}
Xbias en ibias_cp ibias_vtoi ibias_dcc vbias_pin vss bias
.control
tran 1n {ns(RAMP_STOP)} 0 2n
wrdata ramp.txt i(Vicp) i(Vivtoi) i(Vidcc)
echo beatbench_end
.endc
"""
    spice.run("bias_ramp", body)
    data = spice.read_wrdata(corner["dir"] / "ramp.txt", list(NOMINAL_UA), stop=RAMP_STOP)
    shares = [100.0 * timing.window_mean(data["time"], data[name], RAMP_STOP - 100e-9, RAMP_STOP - 1e-9)
              / (settled[f"{name}_ua"] * 1e-6) for name in NOMINAL_UA]
    return {"ramp_pct": min(shares)}


def compliance(corner):
    """Each output driven from a swept drain voltage: current at the worst receiver over the best."""
    vdd = corner["vdd"]
    sources = "\n".join(f"V{name} vdrain {PORTS[name]} 0" for name in NOMINAL_UA)
    body = f"""
{CONVERGENCE}
Vsupply vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Vground vss 0 0
Vdrain vdrain 0 {{vdd/2}}
{sources}
Xbias en ibias_cp ibias_vtoi ibias_dcc vdd vss bias
.control
dc Vdrain 0.05 {vdd:.4g} 0.005
wrdata compliance.txt i(Vicp) i(Vivtoi) i(Vidcc)
echo beatbench_end
.endc
"""
    spice.run("bias_compliance", body)
    data = spice.read_wrdata(corner["dir"] / "compliance.txt", ["icp", "ivtoi", "idcc"])
    drain = data["time"]
    low, high = vdd - RECEIVER_V[1], vdd - RECEIVER_V[0]
    ratios = []
    for name in NOMINAL_UA:
        at_low, at_high = np.interp([low, high], drain, data[name])
        if at_high <= 0:
            raise spice.SimulationError(f"{name} sinks {at_high:.3g} A at {high:.3f} V")
        ratios.append(100.0 * at_low / at_high)
    return {"compliance_pct": min(ratios)}


def main():
    corner = spice.corner()
    figures = startup(corner)
    figures.update(supply_ramp(corner, figures))
    figures.update(compliance(corner))
    for name, value in figures.items():
        spice.figure(name, value)


if __name__ == "__main__":
    try:
        main()
    finally:
        spice.figure("cpu_min", spice.cpu_minutes())
