# Closed-loop bench on transistors

import argparse
import os
import re
import resource
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import measure  # noqa: E402
import spice  # noqa: E402
from model import blocks, compare, fit  # noqa: E402

ROOT = spice.ROOT
REFERENCE_HZ = 250e6
PERIOD = 1 / REFERENCE_HZ
RATIO = 20
TARGET_HZ = RATIO * REFERENCE_HZ
# Proportional gain per reference cycle, inside the trim's window of 0.16 to 0.27. Nearer its top the
# proportional path damps the bang-bang swings, which fit the lock test's 40 cycles within 10 ps
LOOP_GAIN = 0.26
# The vectors that the bench saves and reads
SAVED = ["v(ref)", "v(div)", "v(early)", "v(vctl)", "v(clk_out)", "i(vdd)", *(f"v({port})" for port in spice.FINE_PORTS)]
# Acquisition gain as a right shift of 8 LSB: 0.25 LSB for a start from preset codes, where 8 LSB is for a cold start.
# Every halving costs a swing of about 2 (1/G + 1) cycles whatever the gain, so a start near lock starts low.
KI_START = 5
# Preset fine code against its target. Left to the proportional path alone, 5 LSB (about 0.12%) would hold
# the phase error near 18 ps at G = 0.26, so a lock within 15 ps of zero shows that the integral path acted.
FINE_OFFSET = -5
# Run length: the settling, then the lock test's 40 cycles. Each 4 ns costs about 25 s of CPU at the step below
STOP = 236e-9
# Phase error at the first reference edge, div lagging
START_ERROR = 100e-12
# The ring's enable rises between 50 and 70.3173 ps of every run
OSCILLATOR_START = 60e-12
# Largest time step, s. The run sits at it almost everywhere, so it sets the cost
STEP = 4e-12
# Every corner takes the same step since the pump's steering drivers are minimum gates (loop bench note,
# the ff stop)
CORNER_STEP = {}
# Codes on each side of the target over which the probe correction takes its mean fine step. A step read at
# one code missed by 12% at a binary carry and moved the start by one LSB (ff at 3 ps)
STEP_SPAN = 8
# A larger probe correction is measured again at the corrected code, because the fit's fine step at one code
# missed a 29 LSB correction in the top band by 4 LSB (ss with fast passives and wire 2)
RECHECK_LSB = 16


def reference_wave(edges, stop, vdd, edge=20.3173e-12, high=PERIOD / 2 + 0.4119e-12):
    """A PWL clock, high from each rising edge for about half a period, or a steady low.

    ngspice steps by exactly tmax from each breakpoint, and it aborts ("Timestep too small") where it
    lands within rounding of the next one. So no two breakpoints may lie a whole number of steps apart,
    which the edge of 20.3173 ps and the high time of 2000.4119 ps ensure.
    """
    if len(edges) == 0:
        return "0"
    points = [(0.0, 0.0)]
    for rise in edges:
        fall = rise + high
        points += [(rise, 0.0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0.0)]
    points = [(time, level) for time, level in points if time <= stop]
    return "pwl(" + " ".join(f"{time:.10e} {level:g}" for time, level in points) + ")"


def core_ports():
    """Port list of pll_core, from its .subckt line and continuations."""
    text = (ROOT / "circuits" / "pll_core.sp").read_text()
    found = re.search(r"(?mi)^\.subckt\s+pll_core\s+(.*(?:\n\+.*)*)", text)
    if not found:
        raise SystemExit("loop: circuits/pll_core.sp has no pll_core subcircuit")
    return found[1].replace("\n+", " ").split()


def bits(name, width, value):
    return [(f"{name}{bit}", (value >> bit) & 1) for bit in reversed(range(width))]


# The controller's div clock enters its clock tree at one BUFx16f_ASAP7_75t_R (routed flow), whose pin A
# is 2.34, 2.18 and 2.60 fF in the kit's TT, SS and FF Liberty files
DIV_CLOCK_PIN = {"tt": 2.34, "ss": 2.18, "ff": 2.60}


class Deck:
    """The whole PLL deck: pll_core, its reference, its logic and its loads."""

    def __init__(self, corner, header, netlist, folder, behavioural=(), step=STEP):
        self.corner, self.header, self.netlist, self.folder = corner, header, netlist, Path(folder)
        self.step = step
        self.behavioural = set(behavioural)
        self.vdd = corner["vdd"]

    def models(self):
        lines = [self.header, f".include {self.netlist}"]
        if self.behavioural:
            lines.append(f".include {self.development_models()}")
        if "divider" not in self.behavioural:
            lines.append(f".include {ROOT / 'circuits' / 'divider.sp'}")
        lines.append(f".include {ROOT / 'circuits' / 'pll_core.sp'}")
        return "\n".join(lines)

    def development_models(self):
        """The chosen development models alone, with the corner's supply in their bridges."""
        text = (ROOT / "benches" / "behavioural" / "development_models.sp").read_text()
        blocks = re.findall(r"(?ms)^(\.subckt (\w+).*?^\.ends \w+\n)", text)
        models = re.findall(r"(?m)^\.model .*$", text)
        body = [block for block, name in blocks if name in self.behavioural]
        if len(body) != len(self.behavioural):
            raise SystemExit(f"development models lack some of {sorted(self.behavioural)}")
        path = self.folder / "development_models.sp"
        models = [line.replace("out_high=0.7", f"out_high={self.vdd}") for line in models]
        path.write_text("* Development models chosen for this run\n" + "".join(body) + "\n".join(models) + "\n")
        return path

    def text(self, codes, stop, reference=(), logic=True, pfd=True, save=(), held=False):
        """One run. codes: band, fine, icp, n. reference: the rising edges of the reference source, or none.

        The PFD is enabled 1.5 ns before the first reference edge, so that divided edges alone never set it.
        held: the reference stays high after its first edge.
        """
        vdd = self.vdd
        m_value, a_value = codes["n"] >> 2, codes["n"] & 3
        controls = {"en": 1, "osc_en": 1, "pfd_en": int(pfd), "cp_en": 1, "force_up": 0, "force_dn": 0, "oe": 1}
        band_width = sum(1 for port in core_ports() if re.fullmatch(r"band\d+", port))
        controls |= dict(bits("icp", 6, codes["icp"]) + bits("band", band_width, codes["band"]) + bits("m", 3, m_value) + bits("a", 2, a_value))
        # A 10 GOhm shunt on every node lets the operating point converge with the divider's dynamic nodes.
        # It leaks 70 pA at most, far below any current of the loop. KLU runs this deck 25% faster.
        lines = [f"* PLL loop at {self.corner['name']}", self.models(), ".options method=trap rshunt=1e10 klu"]

        # Supply and static controls
        lines.append(f"vdd vdd 0 {vdd}")
        lines.append(f"vio vio 0 {vdd}")
        for name, level in controls.items():
            if name == "osc_en":
                lines.append(f"v_{name} {name} 0 pwl(0 0 50p 0 70.3173p {vdd})")
            elif name == "pfd_en" and level and len(reference):
                start = reference[0] - 1.5013e-9
                lines.append(f"v_{name} {name} 0 pwl(0 0 {start:.10e} 0 {start + 20.3173e-12:.10e} {vdd})")
            else:
                lines.append(f"v_{name} {name} 0 {vdd * level}")

        # Reference through kit inverters, with real edges and source impedance
        high = {"high": 2 * stop} if held else {}
        lines.append(f"vref ref_source 0 {reference_wave(reference, stop, vdd, **high)}")
        lines += ["rref ref_source ref_a 200", "xref1 0 vio ref_a ref_b INVx1_ASAP7_75t_R", "xref2 0 vio ref_b ref INVx2_ASAP7_75t_R"]

        # Core
        names = " ".join("0" if port == "vss" else port for port in core_ports())
        lines.append(f"xpll {names} pll_core")
        lines.append("cload clk_out 0 30f")
        lines.append(f"cdiv_clock div 0 {DIV_CLOCK_PIN[self.corner['process']]}f")

        # Logic: the integral path through bridges and kit inverters
        lines += self.logic(codes, logic)
        # Keep only the vectors that are read: a 300 ns run of every node holds gigabytes, and six corner
        # runs side by side then exhaust the memory
        wanted = SAVED + list(save)
        lines.append(".save " + " ".join(wanted))
        lines.append(f".tran {self.step:.4e} {stop:.6e} 0 {self.step:.4e}")
        lines.append(".control")
        lines.append("set wr_singlescale")
        lines.append("set wr_vecnames")
        lines.append("run")
        lines.append("wrdata wave.txt " + " ".join(wanted))
        lines.append(".endc")
        lines.append(".end")
        return "\n".join(lines) + "\n"

    def logic(self, codes, running):
        vdd = self.vdd
        half = vdd / 2
        # A single threshold, because an unknown state between two thresholds reads as a second clock edge
        # Every delay has four decimals of a picosecond. The bridges fire on analog time points, which lie
        # a whole number of steps after a breakpoint, and a sum of delays that met a time point within
        # rounding (3.3 + 60.4 + 1.3 ps at a 1 ps step) aborted the run with "Timestep too small".
        lines = [f".model to_logic adc_bridge(in_low={half:.4f} in_high={half:.4f} rise_delay=3.3137p fall_delay=3.3137p)",
                 f".model to_circuit dac_bridge(out_low=0 out_high={vdd} out_undef={half} t_rise=15.3377p t_fall=15.3377p)",
                 ".model flip d_inverter(rise_delay=1.1713p fall_delay=1.1713p)"]
        # Sampler decision back through a kit inverter
        lines += ["xearly 0 vio early early_b INVx1_ASAP7_75t_R", "cearly early_b 0 0.15f"]
        run_level = vdd if running else 0
        lines += [f"vrun run 0 pwl(0 0 1n 0 1.0203173n {run_level})"]
        fine_init = bits("init", 10, codes["fine"])
        gain = bits("kistart", 3, codes.get("ki_start", 0))
        for name, level in fine_init + gain:
            lines.append(f"v_{name} {name} 0 {vdd * level}")
        inputs = ["ref", "run", "run", "early_b", "zero", *(name for name, _ in gain + fine_init)]
        lines.append("vzero zero 0 0")
        lines.append("aclock [" + " ".join(inputs) + "] [" + " ".join(f"d_{index}" for index in range(len(inputs))) + "] to_logic")
        lines.append("adecision d_3 d_early flip")
        vector = ["d_0", "d_1", "d_2", "d_early", *(f"d_{index}" for index in range(4, len(inputs)))]
        outputs = [f"q_unit{unit}" for unit in reversed(range(spice.FINE_UNITS))]
        outputs += [f"q_fine{bit}" for bit in reversed(range(spice.FINE_BINARY))]
        outputs += [f"q_int{bit}" for bit in reversed(range(10))] + ["q_ki_lock"]
        lines.append(f"alogic [{' '.join(vector)}] [{' '.join(outputs)}] integral")
        # Name the logic relative to the run folder, because ngspice lowercases the whole path
        lines.append('.model integral d_cosim(simulation="ivlng" sim_args=["pll_integral_cosim.vvp"] delay=60.4291p)')
        # Each fine port from a flop of its own, a kit inverter standing in for the flop's output stage
        for port in spice.FINE_PORTS:
            lines.append(f"aflip_{port} q_{port} q_{port}_b flip")
            lines.append(f"aout_{port} [q_{port}_b] [{port}_n] to_circuit")
            lines.append(f"x_{port} 0 vio {port}_n {port} INVx1_ASAP7_75t_R")
        return lines


def fine_code(table, level):
    """The fine code that the DCO's ports hold: the binary bits and 64 for every unit that is set."""
    code = np.zeros(len(table["time"]), dtype=int)
    for bit in range(spice.FINE_BINARY):
        code += (table[f"v(fine{bit})"] > level).astype(int) << bit
    for unit in range(spice.FINE_UNITS):
        code += (table[f"v(unit{unit})"] > level).astype(int) << spice.FINE_BINARY
    return code


class Bench:
    """Characterise, choose codes, then run the closed loop."""

    def __init__(self, deck, folder):
        self.deck, self.folder = deck, Path(folder)
        self.runs = 0

    def simulate(self, name, text):
        self.runs += 1
        print(f"loop: running {name}", flush=True)
        spice.run(text, self.folder, name, minutes=140)
        table = measure.read_table(self.folder / "wave.txt", ["time", *SAVED])
        (self.folder / "wave.txt").rename(self.folder / f"{name}.txt")
        return table

    def choose(self, parameters, ki_start, loop_gain):
        """Codes for the target from the model's fit at this corner.

        The fit measures the ring late in long runs. A check of the whole core within its first 3 ns read
        the ring 0.26% slow at ss, 12 LSB of fine code, while the ring was still settling after its start.
        """
        band, fine = blocks.target_codes(parameters, RATIO)
        icp = blocks.pump_code_for(parameters, band, loop_gain)
        codes = {"band": band, "fine": round(fine), "icp": icp, "n": RATIO, "ki_start": ki_start}
        if not 32 <= codes["fine"] <= 991:
            raise SystemExit(f"loop: band {band} holds {TARGET_HZ / 1e9} GHz only at fine code {codes['fine']}, without margin")
        low, high = codes["fine"] - STEP_SPAN, codes["fine"] + STEP_SPAN
        mean_step = (blocks.period(parameters, band, low) / blocks.period(parameters, band, high)) ** (1 / (high - low)) - 1
        found = {"kvf_per_v": blocks.kvf(parameters, band), "loop_gain": blocks.loop_gain(parameters, icp, band),
                 "fine_lsb_pct": mean_step * 100}
        return codes, found

    def phase_probe(self, codes, name):
        """The free-running core at the preset codes with the PFD held off: its first divided edge after 6 ns,
        the reference path's delay, and the ring's frequency from 3 to 10 ns.

        The ring settles within 3 ns of its start. Before that it ran up to 0.36% slow at ss.
        """
        probe_at = 3e-9
        # Hold the reference high, because a falling reference edge while div is low drops the sampler's
        # data node through 0.8 V in about 6 ps, which a 4 ps step cannot follow at ff. In the closed run
        # div is still high at every falling reference edge.
        table = self.simulate(f"{name}_phase", self.deck.text(codes, 10e-9, [probe_at], logic=False, pfd=False, held=True))
        level = self.deck.vdd / 2
        reference = measure.crossings(table["time"], table["v(ref)"], level)
        divided = measure.crossings(table["time"], table["v(div)"], level)
        output = measure.crossings(table["time"], table["v(clk_out)"], level)
        later = divided[divided > 6e-9]
        if reference.size < 1 or later.size < 1:
            raise SystemExit("loop: the phase probe found no reference edge or no divided edge after 6 ns")
        return later[0], reference[0] - probe_at, measure.frequency(output[output > probe_at])

    def closed(self, codes, share, name, stop, start_error=100e-12, offset=0, steps=()):
        """Run the loop from preset codes, vctl at vcm and a phase error of start_error (div lagging).

        The probe's frequency corrects the target code first, because the fit's ring can miss the whole
        core's by several LSB (8 at ss with doubled wire), which would spoil a start near lock. A large
        correction is probed again at the corrected code. The divided edge is then moved by the change of
        frequency since the ring's start.
        share: the fractional frequency step of one fine LSB. steps: (cycle, shift) pairs that move every
        reference edge from that cycle on by shift. Returns (table, the target code as corrected).
        """
        preset = dict(codes, fine=codes["fine"] + offset)
        divided, path, frequency = self.phase_probe(preset, name)
        target = round(preset["fine"] + (TARGET_HZ / frequency - 1) / share)
        print(f"loop: fine {preset['fine']} runs at {frequency / 1e9:.5f} GHz, so the target is {target}", flush=True)

        # Probe again after a large correction
        if abs(target + offset - preset["fine"]) > RECHECK_LSB:
            preset["fine"] = target + offset
            divided, path, frequency = self.phase_probe(preset, f"{name}_again")
            target = round(preset["fine"] + (TARGET_HZ / frequency - 1) / share)
            print(f"loop: fine {preset['fine']} runs at {frequency / 1e9:.5f} GHz, so the target is {target}", flush=True)
        if not 32 <= target <= 991:
            raise SystemExit(f"loop: band {codes['band']} holds {TARGET_HZ / 1e9} GHz only at fine code {target}, without margin")
        moved = target + offset - preset["fine"]
        preset["fine"] += moved
        divided -= (divided - OSCILLATOR_START) * moved * share
        first = divided - start_error - path
        count = int((stop - first) / PERIOD) + 1
        edges = first + PERIOD * np.arange(count)
        for cycle, shift in steps:
            edges[cycle:] += shift
        return self.simulate(name, self.deck.text(preset, stop, edges, logic=True)), target


def analyse(table, vdd, stop, window=40):
    """Figures of one closed-loop run: (figures, per-cycle rows)."""
    level = vdd / 2
    reference = measure.crossings(table["time"], table["v(ref)"], level)
    divided = measure.crossings(table["time"], table["v(div)"], level)
    times, errors = measure.phase_errors(reference, divided)
    # Read the decision and the code just before each next reference edge.
    sample = np.searchsorted(table["time"], times + PERIOD - 50e-12)
    sample = np.minimum(sample, len(table["time"]) - 1)
    decisions = (table["v(early)"][sample] > level).astype(int)
    code = fine_code(table, level)
    cycle_code = code[sample]
    average = np.array([np.mean(table["v(vctl)"][(table["time"] >= edge) & (table["time"] < edge + PERIOD)]) for edge in times])
    locked, settled = measure.lock(errors, decisions, window=window)
    tail_start = times[-window]
    output = measure.crossings(table["time"], table["v(clk_out)"], level)
    output = output[(output >= tail_start) & (output <= times[-1])]
    figures = {
        "locked": int(locked),
        "settle_ns": (times[settled] - times[0]) * 1e9 if settled < len(times) else (stop - times[0]) * 1e9,
        "initial_error_ps": errors[0] * 1e12,
        "final_error_ps": float(np.mean(errors[-10:])) * 1e12,
        "error_spread_ps": float(np.ptp(errors[-window:])) * 1e12,
        "spur_dbc": measure.spur_dbc(output, REFERENCE_HZ),
        "power_mw": measure.power_mw(table["time"], table["i(vdd)"], vdd, tail_start, times[-1]),
        "output_ghz": measure.frequency(output) / 1e9,
        "cycles": len(times),
        "early_share": float(np.mean(decisions[-window:])),
    }
    rows = np.column_stack([times, errors, average, cycle_code, decisions])
    return figures, rows


def sign_figures(rows, first, second, latency=2, span=8):
    """The correction that each reference step draws: vctl over the cycle after the step against the two
    before it, and the fine code's drift over span cycles once the decision has passed the logic's latency.
    """
    vctl, code = rows[:, 2], rows[:, 3]
    return {
        "lag_error_ps": float(rows[first + 1, 1]) * 1e12,
        "lag_vctl_mv": measure.step_change(vctl, first) * 1e3,
        "lag_fine": measure.trend(code, first + latency, span),
        "lead_error_ps": float(rows[second + 1, 1]) * 1e12,
        "lead_vctl_mv": measure.step_change(vctl, second) * 1e3,
        "lead_fine": measure.trend(code, second + latency, span),
    }


def main():
    parser = argparse.ArgumentParser(description="Closed-loop PLL run on transistors")
    parser.add_argument("--corner", default="tt", help="corner when run outside signoff")
    parser.add_argument("--behavioural", default="", help="blocks to replace by development models, comma-separated")
    parser.add_argument("--stop", type=float, default=STOP)
    parser.add_argument("--sign", action="store_true", help="start in lock and step the reference by +20 ps and -20 ps")
    parser.add_argument("--ki-start", type=int, default=KI_START, help="acquisition gain as a right shift of 8 LSB")
    parser.add_argument("--loop-gain", type=float, default=LOOP_GAIN, help="proportional gain per reference cycle")
    parser.add_argument("--offset", type=int, default=FINE_OFFSET, help="preset fine code less the target, in LSB")
    parser.add_argument("--start-error", type=float, default=START_ERROR, help="phase error at the first edge, s, positive when div lags")
    parser.add_argument("--step", type=float, help="largest time step of every run, in s (4 ps, 2 ps at ff)")
    arguments = parser.parse_args()

    corner = spice.corner_from_environment() or spice.corners()[arguments.corner]
    if arguments.step is None:
        arguments.step = CORNER_STEP.get(corner["process"], STEP)
    print(f"loop: largest time step {arguments.step * 1e12:g} ps", flush=True)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "loop" / corner["name"])
    folder.mkdir(parents=True, exist_ok=True)

    header_path = Path(os.environ.get("SIGNOFF_HEADER") or folder / "corner_header.spice")
    if "SIGNOFF_HEADER" not in os.environ:
        header_path.write_text(spice.header(corner))
    header = header_path.read_text()
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise SystemExit("loop: SIGNOFF_NETLIST is not set; run this bench through signoff")
    behavioural = [name for name in arguments.behavioural.split(",") if name]
    started = clock.time()

    # Compile the logic
    print("loop: compiling the integral path", flush=True)
    status = os.system(f"bash {ROOT / 'scripts' / 'build_cosim.sh'} {folder} > {folder / 'build_cosim.log'} 2>&1")
    if status != 0:
        raise SystemExit(f"loop: the logic did not compile; see {folder / 'build_cosim.log'}")

    # Fit the model's blocks at this corner where the run and the comparison use them, then choose the codes
    deck = Deck(corner, header, netlist, folder, behavioural, arguments.step)
    bench = Bench(deck, folder)
    print("loop: fitting the model's blocks around the operating point", flush=True)
    parameters = fit.fit(header_path, netlist, folder / "model", corner, step=arguments.step, target_hz=TARGET_HZ,
                         gain=arguments.loop_gain)
    codes, found = bench.choose(parameters, arguments.ki_start, arguments.loop_gain)
    print(f"loop: band {codes['band']}, fine {codes['fine']}, pump code {codes['icp']}, G {found['loop_gain']:.3f}", flush=True)
    share = found["fine_lsb_pct"] / 100
    figures = {"kvf_per_v": found["kvf_per_v"], "loop_gain": found["loop_gain"], "fine_lsb_pct": found["fine_lsb_pct"],
               "band": codes["band"], "fine_fit": codes["fine"], "icp_code": codes["icp"]}

    if arguments.sign:
        # Step the reference in lock: div lags by 20 ps from cycle 3, then leads by 20 ps from cycle 13
        first, second = 3, 13
        stop = 16e-9 + 26 * PERIOD
        table, figures["fine_target"] = bench.closed(codes, share, "sign", stop, start_error=0, steps=[(first, -20e-12), (second, 40e-12)])
        _, rows = analyse(table, corner["vdd"], stop, window=10)
        figures |= sign_figures(rows, first, second)
    else:
        # Start with the fine code off its target, so the integral path must act
        offset = arguments.offset
        table, figures["fine_target"] = bench.closed(codes, share, "closed", arguments.stop, start_error=arguments.start_error, offset=offset)
        loop_figures, rows = analyse(table, corner["vdd"], arguments.stop)
        figures |= loop_figures | {"fine_preset": figures["fine_target"] + offset}

        # Run the model from the same start and compare the phase-step responses
        start = {"ratio": RATIO, "band": codes["band"], "icp": codes["icp"], "fine_offset": offset, "ki_start": arguments.ki_start}
        figures["model_error_pct"] = compare.agreement_pct(parameters, start, rows[:, 1])

    np.savetxt(folder / "cycles.csv", rows, delimiter=",", header="time_s,phase_error_s,vctl_v,fine_code,early", comments="")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures |= {"runs": bench.runs, "cpu_s": used.ru_utime + used.ru_stime, "wall_s": clock.time() - started}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
