"""Whole-circuit run: the transistor modulator from reset with the calibration RTL in co-simulation."""

import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

from . import codes, health, study, waves

PERIOD = 6.25e-9
RELEASE = 10e-9              # reset release after start
CYCLES = 73                  # from reset release: 26 to calibrate, 8 to settle, 36 measured, and margin
SETTLE_CYCLES = 8            # after CAL_DONE
WINDOW_CYCLES = 36
IBIAS = 10e-6
SOURCE_OHMS = 100
ROOT = pathlib.Path(__file__).resolve().parents[2]
PARENTS = ("rs_int1.sp", "rs_int2.sp", "rs_modulator.sp")
LEAVES = ("rs_bias", "rs_ota1", "rs_ota2", "rs_tri", "rs_cmp", "rs_dline", "rs_tdc", "rs_pulse", "rs_dacsw", "rs_dac")
TAPS = codes.TAPS

PROBES = ["v(q{})".format(k) for k in range(1, TAPS + 1)] + [
    "v(xmod.tapa15)", "v(xmod.pq)", "v(xmod.pqb)", "v(xmod.x1p)", "v(xmod.x1n)", "v(xmod.x2p)", "v(xmod.x2n)",
    "v(cal_done)", "v(int_rst)", "i(vdda)", "i(vddd)", "i(vcm)", "v(nbias)", "v(vcm)",
]


class RunError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDD", "SIGNOFF_VIN")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RunError(f"missing environment: {' '.join(missing)} (run through signoff)")
    return {name: os.environ[name] for name in names}


def subcircuit_devices(netlist_text):
    """MOS count of every subcircuit in a netlist, with the subcircuits that it instantiates expanded."""
    bodies = dict(re.findall(r"(?ims)^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", netlist_text))
    bodies = {name.lower(): body for name, body in bodies.items()}
    counts = {}

    def count(name, depth=0):
        if depth > 20:
            raise RunError(f"subcircuit {name} nests too deep")
        if name not in counts:
            total = 0
            for line in bodies[name].splitlines():
                words = line.split()
                if not words or not words[0].lower().startswith("x"):
                    continue
                if re.search(r"\bsg13_lv_[np]mos\b", line, re.IGNORECASE):
                    total += 1
                    continue
                cells = [word.lower() for word in words[1:] if "=" not in word and word.lower() in bodies]
                if cells:
                    total += count(cells[-1], depth + 1)
            counts[name] = total
        return counts[name]

    return {name: count(name) for name in bodies}


def transistor_count(netlist_text):
    """MOS devices of every leaf cell in the netlist, units expanded, plus the parents' own switches."""
    counts = subcircuit_devices(netlist_text)
    absent = [cell for cell in LEAVES if cell not in counts]
    if absent:
        raise RunError(f"the netlist lacks the cells {absent}")
    total = sum(counts[cell] for cell in LEAVES)
    for parent in PARENTS[:2]:
        total += len(re.findall(r"(?im)^\s*x\S*\s.*\bsg13_lv_[np]mos\b", (ROOT / "blocks" / parent).read_text()))
    return total


def deck(env, vvp_name):
    vdd, vddd, vin = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VDDD"]), float(env["SIGNOFF_VIN"])
    stop = RELEASE + CYCLES * PERIOD
    qs = " ".join(f"q{k}" for k in range(1, TAPS + 1))
    trims = " ".join(f"trim{bit}" for bit in range(5, -1, -1))
    dtrims = " ".join(f"dtrim{bit}" for bit in range(5, -1, -1))
    parents = "\n".join(f".include {ROOT / 'blocks' / name}" for name in PARENTS)
    return f"""retime-sigma whole circuit from reset
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
{parents}

* Relax the charge tolerance so that the step follows TMAX rather than every fast internal node; with
* hundreds of edges a period this cuts the run about fivefold, and edges stay resolved to the 50 ps TMAX.
.option reltol=1e-3 chgtol=1e-12

* Start the operating point from source stepping with 1 pS from every node to ground. With the gated pulse
* generator and the early-late arbiter, Newton and gmin stepping fail at slow_cold, as in the charge bench. The
* shunt equals the gmin that every junction carries already.
.option rshunt=1e12 gminsteps=0 noopiter

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcm vcmsrc 0 {vdd / 2}
rcm vcmsrc vcm {SOURCE_OHMS}
ibias 0 nbias {IBIAS}

* input, differential DC through the source resistance
vinp vinpsrc 0 {vdd / 2 + vin / 2}
vinn vinnsrc 0 {vdd / 2 - vin / 2}
rinp vinpsrc vinp {SOURCE_OHMS}
rinn vinnsrc vinn {SOURCE_OHMS}

* clock through 50 ohm with 100 ps edges, reset released at {RELEASE * 1e9:g} ns
vclk clksrc 0 pulse(0 {vdd} 0 100p 100p {PERIOD / 2 - 100e-12} {PERIOD})
rclk clksrc clk 50
vrst rst_n 0 pwl(0 0 {RELEASE} 0 {RELEASE + 100e-12} {vddd})

xmod vinp vinn vcm nbias clk {trims} int_rst {qs} early vdda vddd 0 rs_modulator

* calibration logic in Icarus
* The clock and reset bridges switch at one level, so that no edge passes through an unknown state.
aclock [clk] [dclk] bridge_clock
arst [rst_n] [drst] bridge_reset
aearly [early] [dearly] bridge_early
.model bridge_clock adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)
.model bridge_reset adc_bridge(in_low={vddd / 2} in_high={vddd / 2} rise_delay=10p fall_delay=10p)
.model bridge_early adc_bridge(in_low={vddd * 0.3} in_high={vddd * 0.7} rise_delay=10p fall_delay=10p)
adigital [dclk drst dearly] [{dtrims} dint_rst dcal_done] rs_digital
.model rs_digital d_cosim(simulation="ivlng" sim_args=["{vvp_name}"] delay=50p)
aout [{dtrims} dint_rst dcal_done] [{trims} int_rst cal_done] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vddd} t_rise=100p t_fall=100p)

.control
set num_threads=1
save {' '.join(PROBES)}
tran 50p {stop}
set wr_singlescale
set wr_vecnames
wrdata waves.txt {' '.join(PROBES)}
.endc
.end
"""


def read_waves(path):
    return waves.load(path, ["time"] + PROBES)


rising = waves.rising


def measure(waves, vdd, vddd, vin):
    time = waves["time"]
    done = rising(time, waves["v(cal_done)"], vddd / 2)
    if done.size == 0:
        raise RunError("CAL_DONE never rose")
    cal_cycles = (done[0] - RELEASE) / PERIOD

    # Sample each q[k] one and a half taps after its capture, from the rising edges of the capture taps' tap 0
    # (the line's tap 15 of the previous wave)
    tap0 = rising(time, waves["v(xmod.tapa15)"], vdd / 2)
    tap0 = tap0[tap0 > done[0]]
    if tap0.size < SETTLE_CYCLES + WINDOW_CYCLES + 2:
        raise RunError(f"only {tap0.size} tap-0 edges after CAL_DONE")
    rows = []
    for start in tap0[:-2]:
        instants = start + (np.arange(1, TAPS + 1) + 1.5) * PERIOD / TAPS
        rows.append([int(np.interp(instant, time, waves[f"v(q{k})"]) > vddd / 2)
                     for k, instant in zip(range(1, TAPS + 1), instants)])
    rows = np.array(rows)
    high_before = np.interp(tap0[0] + 3 * PERIOD / TAPS, time, waves["v(xmod.pq)"] - waves["v(xmod.pqb)"]) > 0
    values, _ = codes.replay(rows, start_high=bool(high_before))
    window = slice(SETTLE_CYCLES, SETTLE_CYCLES + WINDOW_CYCLES)
    mean_code = codes.triangular_mean(values[window])
    err_pct = abs(codes.code_to_input(mean_code) - vin) * 100

    # Measure pq's high time over the same windows, from tap 3 to tap 3 of the next period
    pulse = (waves["v(xmod.pq)"] - waves["v(xmod.pqb)"]) > 0
    high_times = []
    for start in tap0[:-2][window]:
        low, high = start + 3 * PERIOD / TAPS, start + 19 * PERIOD / TAPS
        grid = np.linspace(low, high, 2001)
        level = np.interp(grid, time, pulse.astype(float)) > 0.5
        high_times.append(level.mean() * TAPS)
    pq_code_diff = codes.triangular_mean(np.array(high_times)) - mean_code

    # Judge the code sequence about its own mean
    health = codes.loop_health(values[:window.stop], window.start)

    # Average the power over the measured window
    span = (time >= tap0[window.start]) & (time <= tap0[window.stop])
    power = (-vdd * waves["i(vdda)"] - vddd * waves["i(vddd)"] - waves["v(vcm)"] * waves["i(vcm)"]
             + IBIAS * waves["v(nbias)"])
    power_mw = np.trapezoid(power[span], time[span]) / (time[span][-1] - time[span][0]) * 1e3

    return {
        "err_pct": err_pct,
        "mean_code": mean_code,
        "power_mw": power_mw,
        "cal_cycles": cal_cycles,
        "pq_code_diff": pq_code_diff,
        **health,
    }, values


def main():
    env = environment()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    netlist = pathlib.Path(env["SIGNOFF_NETLIST"]).read_text()
    count = transistor_count(netlist)
    print(f"mos_count = {count}", flush=True)

    # Build the RTL into the run folder, whose name stays in lower case
    print("compiling rs_digital", flush=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "rs_digital.vvp"), str(ROOT / "rtl" / "rs_digital.sv")],
                   check=True)
    (folder / "modulator.sp").write_text(deck(env, "rs_digital.vvp"))

    print("running ngspice on the whole circuit", flush=True)
    with open(folder / "modulator.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "modulator.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.0f}", flush=True)
    text = (folder / "modulator.log").read_text(errors="replace")
    bad = [line for line in text.splitlines() if re.search(r"^\s*(Error|error:)|Timestep too small|aborted", line)]
    if result.returncode or bad:
        raise RunError(f"ngspice failed (exit {result.returncode}): {' | '.join(bad[:3])}")

    waves = read_waves(folder / "waves.txt")
    figures, values = measure(waves, float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VDDD"]), float(env["SIGNOFF_VIN"]))
    np.savetxt(folder / "codes.txt", values, fmt="%g")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # Compare the code's spread with the behavioural loop's at this corner's measured delays
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner in study.CORNERS:
        print(f"study_code_rms = {health.behavioural_rms(corner, float(env['SIGNOFF_VIN'])):.6g}")
    else:
        print(f"no behavioural comparison: the loop study has no delays for corner '{corner}'")


if __name__ == "__main__":
    try:
        main()
    except (RunError, waves.WaveError, OSError, subprocess.CalledProcessError) as error:
        print(f"modulator bench failed: {error}", file=sys.stderr)
        sys.exit(1)
