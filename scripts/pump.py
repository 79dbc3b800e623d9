# Pump DAC scaling bench

import argparse
import os
import resource
import sys
import time as clock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import numpy as np  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

ROOT = spice.ROOT
RESISTOR = 10e3
# Each direction runs as one transient that steps through the codes. Its first code settles for 60 ns from
# the operating point, because at ss the operating point at code 12 stopped 3.6 mV off on ngate and read 7%
# more sink current than the circuit settles to. Every later code settles from the one before, which rings
# out to 0.005% within 30 ns at ss.
FIRST_SETTLE = 60e-9
SETTLE = 30e-9
STEP = 0.2e-9
EDGE = 20.3e-12
# Code edges sit off whole time steps
OFFSET = 0.37 * STEP
# The code edges leave trap's step-to-step ringing of about 0.02% on the current at tt, so a reading is the
# mean over the last 2 ns of its code, ten steps, in which the ringing cancels. It counts as settled when the
# mean over the same span 5 ns earlier lies within 0.05% of it.
READ_SPAN = 2e-9
SETTLED_LAG = 5e-9
SETTLED_SHARE = 5e-4
# Calibration code of the trim: about 6 uA, which moves vctl by about 60 mV through 10 kOhm at tt
CALIBRATION_CODE = 6
# Codes that the trim can choose: G from 0.16 to 0.27, Kv/f from 0.4 to 1.0 per V, R within 15%
TRIM_CODES = range(12, 64)
CODES = range(1, 64)
JUDGED_CODES = [CALIBRATION_CODE, *TRIM_CODES]
DIRECTIONS = ("up", "down")
# Forced current in uA, less what the loop resistor carries: sunk from vctl while forced up, sourced while down
CURRENT = {"up": "(-i(vhold) - (v(vctl) - v(vcm)) / $rloop) * 1e6", "down": "(i(vhold) + (v(vctl) - v(vcm)) / $rloop) * 1e6"}
# Code inputs in the order of the deck's sources
INPUTS = [*(f"icp{bit}" for bit in range(6)), "force_up", "force_dn"]
# Input pair of the dummy buffer, and the threshold shift given to each side for its offset
BUFFER_PAIR = ("Nmn_buffer_vctl", "Nmn_buffer_dummy")
BUFFER_SHIFT_V = 0.02
# Knee widths tried by the balance fit, in mV
KNEE_WIDTHS_MV = np.arange(4.0, 80.5, 0.5)


class ScalingError(ValueError):
    pass


def schedule(codes=JUDGED_CODES):
    """[(code, start, end)] of one direction's run: each code from its edge to the point where it is read."""
    rows, start = [], 0.0
    for index, code in enumerate(codes):
        end = OFFSET + FIRST_SETTLE if index == 0 else start + SETTLE
        rows.append((code, start, end))
        start = end
    return rows


def levels(code, direction):
    """{input: 0 or 1} of the code inputs with the pump forced one way."""
    found = {f"icp{bit}": code >> bit & 1 for bit in range(6)}
    found |= {"force_up": int(direction == "up"), "force_dn": int(direction == "down")}
    return found


def pwl(input_name, rows, direction):
    """The input's PWL points as an ngspice vector, in volts of $supply: its first code's level from time
    zero, then an edge at the start of every code that changes it."""
    values = [levels(code, direction)[input_name] for code, _, _ in rows]
    volts = ["0", "$supply"]
    points = [f"0 {volts[values[0]]}"]
    for index in range(1, len(rows)):
        if values[index] != values[index - 1]:
            start = rows[index][1]
            points += [f"{start:.6e} {volts[values[index - 1]]}", f"{start + EDGE:.6e} {volts[values[index]]}"]
    points.append(f"{rows[-1][2]:.6e} {volts[values[-1]]}")
    return "[ " + " ".join(points) + " ]"


def deck(header, netlist, codes=JUDGED_CODES):
    """Forced up and down currents at vctl = vcm for every code, with the bias block on vbn and vcm."""
    lines = ["Pump DAC scaling", header.rstrip(), f".include {netlist}" if netlist else
             f".include {ROOT / 'circuits' / 'bias.sp'}\n.include {ROOT / 'circuits' / 'cp.sp'}"]

    # Supplies and inputs, each through 1 kOhm
    lines += ["Vdd_cp vdd_cp 0 {vdd}", "Vdd_bias vdd_bias 0 {vdd}", "Vhigh high 0 {vdd}", "Vlow low 0 0"]
    fixed = {"en": "high", "up": "low", "upb": "high", "dn": "low", "dnb": "high"}
    for name, level in fixed.items():
        lines.append(f"R{name} {level} {name} 1k")
    for name in INPUTS:
        lines += [f"V{name} {name}_source 0 pwl(0 0 1 0)", f"R{name} {name}_source {name} 1k"]

    # Blocks, with vctl held by a source
    lines.append("Xbias en vbn vcm vdd_bias 0 bias")
    lines.append("Xcp up upb dn dnb icp5 icp4 icp3 icp2 icp1 icp0 en force_up force_dn vbn vcm vctl vdd_cp 0 cp")
    lines.append("Vhold vctl 0 0.35")

    # Corner values read back as node voltages, since the control block sees no parameters
    lines += ["Vrfactor rfactor_node 0 {rfactor}", "Rrfactor rfactor_node 0 1meg"]

    # Give every node a 10 GOhm shunt, because the cascode source of a bit that is off floats and
    # stalls the operating point. It leaks 40 pA at most, against 1 uA a code.
    # The default charge tolerance of 10 fC is far above the charge on any node here, so the step would grow
    # to its largest through a code edge, and runs stopped there with "Timestep too small" at tt and ff.
    # At 1 aC the truncation error keeps the step short while the bit drivers switch.
    lines.append(".options rshunt=1e10 chgtol=1e-18")

    # Idle point sets the held vctl. The first guess of vctl pushes current through the loop resistor
    # and moves vcm, so the idle point is taken twice.
    control = [".control", "set wr_singlescale", "set wr_vecnames", "op", "let vcm_idle = v(vcm)",
               "alter vhold dc = vcm_idle", "op", "let vcm_idle = v(vcm)", "alter vhold dc = vcm_idle",
               'echo "vcm_v = $&vcm_idle"', f"let rloop = {RESISTOR:g} * v(rfactor_node)", "set rloop = $&rloop",
               "let supply = v(vdd_cp)", "set supply = $&supply"]

    # Step through the codes, one run for each forced direction
    rows = schedule(codes)
    for direction in DIRECTIONS:
        control += [f"alter @v{name}[pwl] = {pwl(name, rows, direction)}" for name in INPUTS]
        control += [f"tran {STEP:g} {rows[-1][2]:.6e}", f"let current = {CURRENT[direction]}",
                    f"wrdata {direction}.txt current", f'echo "{direction} run done"']
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def with_buffer_shift(netlist, shift):
    """The netlist with the dummy buffer's input pair at +shift and -shift of threshold (delvtrand)."""
    lines = netlist.splitlines()
    for device, volts in zip(BUFFER_PAIR, (shift, -shift)):
        found = [index for index, line in enumerate(lines) if line.split() and line.split()[0].lower() == device.lower()]
        if len(found) != 1:
            raise ScalingError(f"the netlist holds {len(found)} devices named {device}")
        line = lines[found[0]].split("$")[0].rstrip()
        if "delvtrand" in line.lower():
            raise ScalingError(f"{device} already has a delvtrand")
        lines[found[0]] = f"{line} delvtrand={volts:g}"
    return "\n".join(lines) + "\n"


def lock_deck(header):
    """benches/cp_lock.sp with the corner's header in place of its includes, reading the cells from cells.spice."""
    lines = (ROOT / "benches" / "cp_lock.sp").read_text().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    return "\n".join([lines[0], header.rstrip(), ".include cells.spice", *body]) + "\n"


def buffer_offsets(header, netlist, folder):
    """Lock bench runs with the buffer's pair nominal and shifted either way: {shift: (offset mV, charge fC)}."""
    results = {}
    for shift in (0.0, BUFFER_SHIFT_V, -BUFFER_SHIFT_V):
        run_folder = Path(folder) / f"buffer_{shift * 1e3:+.0f}mv"
        run_folder.mkdir(parents=True, exist_ok=True)
        (run_folder / "cells.spice").write_text(with_buffer_shift(netlist, shift) if shift else netlist)
        print(f"pump: lock bench with the buffer pair at {shift * 1e3:+.0f} mV a side", flush=True)
        figures = spice.measures(spice.run(lock_deck(header), run_folder, "lock", minutes=15))
        results[shift] = (figures["dummy_offset_mv"], figures["net_charge_fc"])
    return results


def mean(time, value, start, stop):
    """Time average of a sampled waveform from start to stop, by the trapezoid rule."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    level = np.interp(grid, time, value)
    return float(np.sum((level[1:] + level[:-1]) / 2 * np.diff(grid)) / (stop - start))


def readings(time, current, rows, span=READ_SPAN, lag=SETTLED_LAG, share=SETTLED_SHARE):
    """{code: current} read at the end of each code's hold. A code that had not settled, or that the run did
    not reach, raises, and so does a current against the forced direction."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if time.size < 2 or time.shape != current.shape or not np.all(np.isfinite(current)) or np.any(np.diff(time) <= 0):
        raise ScalingError("the run's current is not a finite waveform on a rising time axis")
    found = {}
    for code, start, end in rows:
        if end > time[-1] * (1 + 1e-9):
            raise ScalingError(f"the run ended at {time[-1] * 1e9:.2f} ns, before code {code} was read at {end * 1e9:.2f} ns")
        if end - lag - span < start:
            raise ScalingError(f"code {code} is held for {(end - start) * 1e9:.2f} ns, too short to judge its settling")
        value = mean(time, current, end - span, end)
        if not value > 0:
            raise ScalingError(f"code {code} reads {value:g} uA, not a current in the forced direction")
        earlier = mean(time, current, end - lag - span, end - lag)
        if abs(value - earlier) > share * value:
            raise ScalingError(f"code {code} moved by {100 * (value - earlier) / value:+.3f}% over its last "
                               f"{lag * 1e9:g} ns, so it had not settled")
        found[code] = value
    return found


def currents(folder, codes=JUDGED_CODES):
    """{direction: {code: current in uA}} from the waveforms of both runs."""
    rows = schedule(codes)
    table = {}
    for direction in DIRECTIONS:
        try:
            wave = measure.read_table(Path(folder) / f"{direction}.txt", ["time", "current"])
        except measure.MeasureError as error:
            raise ScalingError(str(error)) from None
        table[direction] = readings(wave["time"], wave["current"], rows)
    return table


def scaling_error(table, calibration=CALIBRATION_CODE, codes=TRIM_CODES):
    """Largest |I(k)/I(k_cal) / (k/k_cal) - 1| in % over codes, and the code where it lies."""
    if calibration not in table:
        raise ScalingError(f"the calibration code {calibration} was not run")
    reference = table[calibration] / calibration
    worst, where = -1.0, None
    for code in codes:
        if code not in table:
            raise ScalingError(f"code {code} was not run")
        error = abs(table[code] / code / reference - 1) * 100
        if error > worst:
            worst, where = error, code
    return worst, where


def judge(table):
    """Scaling figures of both directions, and the worse of the two as scaling_pct."""
    figures = {}
    for direction in ("up", "down"):
        error, code = scaling_error(table[direction])
        figures[f"scaling_{direction}_pct"] = error
        figures[f"scaling_{direction}_code"] = code
    figures["scaling_pct"] = max(figures["scaling_up_pct"], figures["scaling_down_pct"])
    return figures


def balance_points(log):
    """{code: (deviations in mV, balance in %)} from the balance_point lines of a cp_dc log."""
    points = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 6 and words[0] == "balance_point":
            code, deviation, balance = int(words[1]), float(words[2]), float(words[3])
            points.setdefault(code, ([], []))
            points[code][0].append(deviation)
            points[code][1].append(balance)
    if not points:
        raise ScalingError("the log holds no balance_point lines")
    return {code: (np.array(deviations), np.array(balances)) for code, (deviations, balances) in points.items()}


def knee_fit(deviations, balances, low_mv, high_mv):
    """Balance in % against vctl - vcm in mV between the 2% edges, as b0 + b1 x + a_low exp((low - x)/w_low) +
    a_high exp((x - high)/w_high). An edge at the sweep's end keeps its knee, which then gives the balance there.
    Returns the terms and the rms residual."""
    inside = (deviations >= low_mv - 1) & (deviations <= high_mv + 1)
    x, y = deviations[inside], balances[inside]
    knees = ["low", "high"]
    if len(x) < 2 + 2 * len(knees):
        raise ScalingError(f"only {len(x)} balance points lie between the edges")
    best = None
    for widths in np.array(np.meshgrid(KNEE_WIDTHS_MV, KNEE_WIDTHS_MV)).reshape(2, -1).T:
        columns = [np.ones_like(x), x]
        for side, width in zip(knees, widths):
            columns.append(np.exp((low_mv - x) / width) if side == "low" else np.exp((x - high_mv) / width))
        matrix = np.column_stack(columns)
        terms, *_ = np.linalg.lstsq(matrix, y, rcond=None)
        residual = float(np.sqrt(np.mean((matrix @ terms - y) ** 2)))
        if best is None or residual < best[0]:
            best = (residual, terms, widths)
    residual, terms, widths = best
    fit = {"b0_pct": terms[0], "b1_pct_per_mv": terms[1], "rms_pct": residual}
    for index, (side, width) in enumerate(zip(knees, widths)):
        fit[f"a_{side}_pct"] = terms[2 + index]
        fit[f"w_{side}_mv"] = width
    return fit


def range_figures(log):
    """Edges of the 2% balance and the knee fit at each code of a cp_dc log."""
    figures = spice.figures(log)
    result = {}
    for code, (deviations, balances) in sorted(balance_points(log).items()):
        low, high = figures[f"range_low_c{code}_mv"], figures[f"range_high_c{code}_mv"]
        result[f"range_low_c{code}_mv"], result[f"range_high_c{code}_mv"] = low, high
        for name, value in knee_fit(deviations, balances, low, high).items():
            result[f"fit_c{code}_{name}"] = value
    return result


def buffer_figures(header, folder):
    """Offset of the dummy buffer and the net charge in lock, nominal and with its pair shifted either way."""
    if "SIGNOFF_NETLIST" in os.environ:
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    else:
        netlist = "".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in ("bias", "pfd", "cp"))
    results = buffer_offsets(header, netlist, folder)
    figures = {}
    for shift, name in ((0.0, "nominal"), (BUFFER_SHIFT_V, "plus"), (-BUFFER_SHIFT_V, "minus")):
        figures[f"buffer_offset_{name}_mv"], figures[f"net_charge_{name}_fc"] = results[shift]
    spread = figures["buffer_offset_plus_mv"] - figures["buffer_offset_minus_mv"]
    figures["charge_per_offset_fc_per_mv"] = (figures["net_charge_plus_fc"] - figures["net_charge_minus_fc"]) / spread
    return figures


def scaling_figures(header, folder, place, every_code=False):
    """Forced currents of the codes, and the trim's scaling error from the calibration code."""
    # Sweep the codes
    codes = CODES if every_code else JUDGED_CODES
    print(f"pump: sweeping {len(codes)} codes from {codes[0]} to {codes[-1]} at {place}", flush=True)
    for direction in DIRECTIONS:
        (Path(folder) / f"{direction}.txt").unlink(missing_ok=True)
    log = spice.run(deck(header, os.environ.get("SIGNOFF_NETLIST"), codes), folder, "scaling", minutes=10)
    for direction in DIRECTIONS:
        if f"{direction} run done" not in log:
            raise ScalingError(f"the {direction} run did not finish")
    table = currents(folder, codes)

    # Judge the trim's scaling from the calibration code
    figures = judge(table)
    for direction in ("up", "down"):
        print(f"pump: {direction} scales within {figures[f'scaling_{direction}_pct']:.2f}% of code/{CALIBRATION_CODE}, "
              f"worst at code {figures[f'scaling_{direction}_code']}", flush=True)
    for code in (CALIBRATION_CODE, 21, 63):
        figures[f"iup_c{code}_ua"] = table["up"][code]
        figures[f"idn_c{code}_ua"] = table["down"][code]
    if every_code:
        for code in codes:
            print(f"pump: code {code:2d} up {table['up'][code]:8.3f} uA down {table['down'][code]:8.3f} uA", flush=True)
    return figures


def main():
    parser = argparse.ArgumentParser(description="Pump current against code, and the trim's scaling error")
    parser.add_argument("--corner", default="tt", help="corner when run outside signoff")
    parser.add_argument("--wire", type=float, help="wire load factor when run outside signoff")
    parser.add_argument("--temp", type=float, help="temperature in C when run outside signoff, for the crossings")
    parser.add_argument("--vdd", type=float, help="supply in V when run outside signoff, for the crossings")
    parser.add_argument("--table", action="store_true", help="sweep every code from 1 to 63 and print its current")
    parser.add_argument("--fit", type=Path, metavar="LOG", help="fit the balance sweep of a cp_dc run's log, run nothing")
    parser.add_argument("--buffer", action="store_true",
                        help="in place of the sweep, the lock bench with the dummy buffer's pair shifted by +-20 mV a side")
    arguments = parser.parse_args()

    if arguments.fit:
        for name, value in range_figures(arguments.fit.read_text()).items():
            print(f"{name} = {value:.6g}")
        return

    corner = spice.corner_from_environment() or dict(spice.corners()[arguments.corner])
    # Move a corner to a crossing
    if arguments.temp is not None or arguments.vdd is not None:
        if "SIGNOFF_CORNER" in os.environ:
            raise SystemExit("pump: --temp and --vdd are for runs outside signoff")
        temp = corner["temp"] if arguments.temp is None else arguments.temp
        vdd = corner["vdd"] if arguments.vdd is None else arguments.vdd
        corner |= {"name": f"{corner['name']}_{temp:g}c_{vdd:g}v", "temp": temp, "vdd": vdd}
    wire = arguments.wire if arguments.wire is not None else corner["params"]["wire"]
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "pump" / f"{corner['name']}_wire{wire:g}")
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text() if "SIGNOFF_HEADER" in os.environ else spice.header(corner, wire)
    started = clock.time()

    if arguments.buffer:
        figures = buffer_figures(header, folder)
    else:
        figures = scaling_figures(header, folder, f"{corner['name']}, wire {wire:g}", arguments.table)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures |= {"cpu_s": used.ru_utime + used.ru_stime, "wall_s": clock.time() - started}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
