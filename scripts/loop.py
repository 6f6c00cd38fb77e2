#!/usr/bin/env python3
"""Ten-cycle run: every analog block on transistors, the logic in d_cosim, started in lock on 2N = 58.7."""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))
from benchlib import (CHANNEL_FRAC, CHANNEL_INT, CODE_BITS, DTC_GAIN_SCALE, F_TARGET, FINE_SCALE,  # noqa: E402
                      PEDESTAL_TIME, REF_PERIOD, SDM_OFFSET_UNITS, DcoFit, RunError, corner_from_environment,
                      cpu_seconds, deck_head, driver, driver_bridge, driver_inputs, fit_dtc, fit_in_folder, logic_load,
                      reference_wave, run_ngspice, supplies)
from loop_measure import (Cycle, divider_timing, good_cycles, oscillation_frequency,  # noqa: E402
                          reference_delay, supply_power, timed_edges)
from model import fits  # noqa: E402
from model.params import LoopParams  # noqa: E402
from model.step_error import step_error_pct  # noqa: E402
from model.tencycle import deck_setup, ten_cycle_run  # noqa: E402
from waves import WaveError, crossings, level_at, read_wrdata  # noqa: E402

WARM_UP = 5
LIVE = 10
START_ERROR = 30e-12            # DTC edge after the reference edge at the first live cycle
PROPORTIONAL_STEP = 3e-12       # phase moved in one reference cycle by the high gear's proportional path
RESET_RELEASE = 12e-9           # after the reference's first real edge, so the logic counts clean edges only
PRERUN_REF = 2e-9
POINTS_PER_CYCLE = 50
KICK_START = 0.1e-9
KICK_TANK = (20e-3, 50e-12)     # amps and width of the start pulses
KICK_DIVIDER = (1e-3, 200e-12)
SUPPLIES = ("vdda", "vddd", "vddq")
FIT_FOLDER = "model_fits"
CODE_SETTLED = 0.5e-9           # a DTC code must hold this long either side of its feedback edge

# d_cosim output bits, as in the port tables; bit 0 (dco_en) is not used, the bench holds en high
BIT_DIV_RSTN = 1
IP_INPUTS = (["div_rstn", "modulus", "ptr0", "ptr1"] + [f"k{bit}" for bit in range(CODE_BITS)]
             + [f"c{bit}" for bit in range(6)] + [f"t{bit}" for bit in range(31)]
             + [f"b{bit}" for bit in range(4)] + [f"d{bit}" for bit in range(3)])


def ip_port_list():
    codes = " ".join(f"k{bit}" for bit in range(CODE_BITS))
    coarse = " ".join(f"c{bit}" for bit in range(6))
    therm = " ".join(f"t{bit}" for bit in range(31))
    return (f"ref_in clk_i_p clk_i_n clk_q_p clk_q_n clk_ref fb early late en bypass div_rstn modulus ptr0 ptr1 "
            f"{codes} {coarse} {therm} b0 b1 b2 b3 d0 d1 d2 vdda vddd vddq vss")


def compile_logic(corner, parameters, image):
    sources = [ROOT / "tb" / "pll_top_cosim.sv", *sorted((ROOT / "rtl").glob("*.sv"))]
    command = ["iverilog", "-g2012", "-s", "pll_top_cosim", "-o", image]
    command += [f"-Ppll_top_cosim.{name}={value}" for name, value in parameters.items()]
    result = subprocess.run(command + [str(path) for path in sources], cwd=corner.folder, capture_output=True, text=True)
    (corner.folder / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise RunError(f"iverilog failed: {(result.stdout + result.stderr).strip()[:2000]}")


def loop_deck(corner, image, first_rise, stop, step, files):
    vdd = corner.vdd
    ref_wave = reference_wave(first_rise, REF_PERIOD, 1.8, 150e-12)
    deck = [deck_head(corner, "ten-cycle loop: every analog block on transistors, logic in d_cosim"),
            f".include {ROOT / 'spice' / 'plumb_edge.spice'}\n",
            # The free-running operating point at ff_n40C_1v89 fails gmin and source stepping after small changes
            # to the package or the DTC, and ngspice then loops through its transient operating point for over an
            # hour. One teraohm from every node to ground lets the stepping through, at under 2 pA a node.
            ".option rshunt=1e12\n"]

    deck.append(supplies(*SUPPLIES))
    deck.append(f"* reference, 1.8 V square from 50 ohm with 150 ps edges\nvref ref_src 0 {ref_wave}\n"
                "rref ref_src ref_in 50\n")

    # The run starts in lock, long after the sequencer's start-up, so enable is held high and the tail filter's
    # bypass low from the start, and the operating point already has the bias and the filter settled.
    deck.append("* IP, lanes loaded as the plan gives\n")
    deck.append(f"xip {ip_port_list()} plumb_edge\n")
    deck.append("ven en_src 0 0\n" + driver("en", "en_src", "en"))
    deck.append("vbypass bypass_src 0 {vdd}\n" + driver("bypass", "bypass_src", "bypass"))
    for lane in ("clk_i_p", "clk_i_n", "clk_q_p", "clk_q_n"):
        deck.append(f"c{lane} {lane} vss 200f\n")

    deck.append("\n* logic\n")
    deck.append(f".model to_logic adc_bridge(in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1p fall_delay=1p)\n")
    deck.append(driver_bridge(vdd))
    deck.append(f'.model logic d_cosim(simulation="ivlng" sim_args=["{image}"] delay=1p)\n')
    deck.append(f"vrstn rstn_src 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 50e-12:.4e} {vdd:.4f})\n")
    deck.append("abridge_in [rstn_src late early fb clk_ref] [rstn_d late_d early_d fb_d clk_d] to_logic\n")
    # ivlng maps the first node of a bracketed list to the most significant bit
    outputs = " ".join(f"q{bit}_d" for bit in reversed(range(60)))
    deck.append(f"alogic [rstn_d late_d early_d fb_d clk_d] [{outputs}] logic\n")
    used = range(BIT_DIV_RSTN, BIT_DIV_RSTN + len(IP_INPUTS))
    deck.append(driver_inputs("out", [f"q{bit}_d" for bit in used], [f"q{bit}" for bit in used]))
    for offset, net in enumerate(IP_INPUTS, start=BIT_DIV_RSTN):
        deck.append(driver(f"drv_{net}", f"q{offset}", net))
    for net in ("clk_ref", "fb", "early", "late"):
        deck.append(logic_load(net))

    # start kick
    # The operating point is left free, because .ic on the tank and the divide-by-2 found none at the slow
    # corner. Two current pulses then start the tank and set the divider's state, and are open from 0.4 ns on.
    deck.append("\n* start kick across the tank and the divide-by-2's master outputs\n")
    for name, plus, minus, (current, width) in (("tank", "tank_p", "tank_n", KICK_TANK),
                                                 ("div", "i_p", "i_n", KICK_DIVIDER)):
        deck.append(f"ikick_{name} xip.{minus} xip.{plus} pulse(0 {current:g} {KICK_START:g} 10p 10p {width:g} 1)\n")

    # keep only what is written out
    if not files or not all(files.values()):
        raise ValueError("every data file of the deck needs at least one vector")
    vectors = [vector for names in files.values() for vector in names]
    control = [".control", "save " + " ".join(vectors), "esave none",
               f"tran {step / 10:.4e} {stop:.6e} 0 {step:.4e}"]
    control += [f"wrdata {name} " + " ".join(names) for name, names in files.items()]
    control += ["rusage all", ".endc", ".end", ""]
    deck.append("\n".join(control))
    return "".join(deck)


def wave_files(live=True):
    """Vectors that each data file holds; the prerun needs the edges only."""
    edges = ["v(clk_ref)", "v(xip.dly_p)", "v(xip.dly_n)", "v(fb)", "v(early)", "v(xip.tank_p)", "v(xip.tank_n)"]
    if not live:
        return {"loop_edges.data": edges}
    fine = [f"v({net})" for net in IP_INPUTS if net[0] in "tb"]
    return {"loop_edges.data": edges,
            "loop_words.data": ["v(modulus)", "v(ptr0)", "v(ptr1)", *fine],
            "loop_codes.data": [f"v(k{bit})" for bit in range(CODE_BITS)],
            "loop_supply.data": [vector for node in SUPPLIES + ("vddl",)
                                 for vector in (f"v({node}_pin)", f"i(vsup_{node})")],
            "loop_phases.data": [f"v(xip.ph{phase})" for phase in range(4)]}


def tank_frequency(waves, start, stop):
    time_axis, tank_p = waves["tank_p"]
    return oscillation_frequency(time_axis, tank_p - waves["tank_n"][1], start, stop)


def dtc_edges(waves):
    time_axis, dly_p = waves["dly_p"]
    rises = crossings(time_axis, dly_p - waves["dly_n"][1], 0.0, rising=True)
    feedback_time, feedback = waves["fb"]
    return timed_edges(rises, crossings(feedback_time, feedback, 0.5 * np.max(feedback)))


EDGE_NAMES = ["clk_ref", "dly_p", "dly_n", "fb", "early", "tank_p", "tank_n"]
WORD_NAMES = ["modulus", "ptr0", "ptr1"] + [f"t{bit}" for bit in range(31)] + [f"b{bit}" for bit in range(4)]


def fine_integer(words, when, vdd):
    therm = sum(level_at(*words[f"t{bit}"], when) > vdd / 2 for bit in range(31))
    binary = sum((level_at(*words[f"b{bit}"], when) > vdd / 2) << bit for bit in range(4))
    return 16 * therm + binary


def dtc_code_at(codes, when, vdd):
    """The DTC code that a feedback edge at when meets, which must hold from CODE_SETTLED before to after it."""
    missing = [bit for bit in range(CODE_BITS) if f"k{bit}" not in codes]
    if missing:
        raise RunError(f"no waveform of DTC code bits {missing}")
    values = []
    for moment in (when - CODE_SETTLED, when + CODE_SETTLED):
        levels = [level_at(*codes[f"k{bit}"], moment) for bit in range(CODE_BITS)]
        if any(abs(level - vdd / 2) < 0.3 * vdd for level in levels):
            raise RunError(f"a DTC code bit is between levels {moment * 1e9:.3f} ns into the run")
        values.append(sum((level > vdd / 2) << bit for bit, level in enumerate(levels)))
    if values[0] != values[1]:
        raise RunError(f"the DTC code moved from {values[0]} to {values[1]} across the feedback edge at "
                       f"{when * 1e9:.3f} ns")
    return values[0]


def measure(corner, first_live_ref, zero):
    vdd = corner.vdd
    folder = corner.folder
    waves = read_wrdata(folder / "loop_edges.data", EDGE_NAMES)
    words = read_wrdata(folder / "loop_words.data", WORD_NAMES)
    codes = read_wrdata(folder / "loop_codes.data", [f"k{bit}" for bit in range(CODE_BITS)])
    pins = SUPPLIES + ("vddl",)
    supply = read_wrdata(folder / "loop_supply.data", [name for node in pins for name in (node, f"i_{node}")])

    warm_word = fine_integer(words, first_live_ref - 1e-9, vdd)
    if fine_integer(words, first_live_ref - 3 * REF_PERIOD, vdd) != warm_word:
        raise RunError("the fine word moved during the warm-up, so the loop filter was not frozen")
    ref_edges = crossings(*waves["clk_ref"], vdd / 2)
    ref_edges = ref_edges[ref_edges > first_live_ref - REF_PERIOD / 2][:LIVE + 1]
    if len(ref_edges) < LIVE + 1:
        raise RunError(f"only {len(ref_edges)} reference edges in the live window")
    dtc = dtc_edges(waves)
    fb = crossings(*waves["fb"], vdd / 2)
    tank_time, tank_p = waves["tank_p"]
    tank = tank_p - waves["tank_n"][1]
    tank_crossings = np.sort(np.concatenate([crossings(tank_time, tank, 0.0, True), crossings(tank_time, tank, 0.0, False)]))

    cycles, pointers, dtc_codes, dtc_delays = [], [], [], []
    for ref in ref_edges[:LIVE]:
        nearest = dtc[np.argmin(np.abs(dtc - ref))]
        error = nearest - ref - zero
        early = level_at(*waves["early"], ref + 0.45 * REF_PERIOD) > vdd / 2
        correction = fine_integer(words, ref + 0.95 * REF_PERIOD, vdd) - warm_word

        # count that ends at the selector edge belonging to this reference edge
        index = int(np.argmin(np.abs(fb - (nearest - 0.3e-9))))
        if index < 2:
            raise RunError("too few feedback edges before the live window")
        start, end = fb[index - 1], fb[index]
        inside = tank_crossings[(tank_crossings > start) & (tank_crossings < end)]
        half_period = np.mean(np.diff(inside))
        modulus = level_at(*words["modulus"], start + 2e-9) > vdd / 2
        pointer_now = pointer_at(words, start + 2e-9, vdd)
        pointer_before = pointer_at(words, fb[index - 2] + 2e-9, vdd)
        m_asked = 4 * (15 if modulus else 14) + pointer_now - pointer_before
        cycles.append(Cycle(error, bool(early), float(correction), m_asked, (end - start) / half_period))
        pointers.append(pointer_now)
        dtc_codes.append(dtc_code_at(codes, end, vdd))
        dtc_delays.append(nearest - end)

    good, verdicts = good_cycles(cycles)
    with open(folder / "loop_cycles.csv", "w") as table:
        table.write("cycle,error_ps,early,correction_lsb,m_asked,m_counted,good,pointer,dtc_code,dtc_delay_ps\n")
        for number, row in enumerate(zip(cycles, verdicts, pointers, dtc_codes, dtc_delays), start=1):
            cycle, (ok, _), pointer, code, delay = row
            table.write(f"{number},{cycle.error_s * 1e12:.4f},{int(cycle.early)},{cycle.correction:g},"
                        f"{cycle.m_asked},{cycle.m_counted:.4f},{int(ok)},{pointer},{code},{delay * 1e12:.4f}\n")
    for number, (cycle, (ok, reason)) in enumerate(zip(cycles, verdicts), start=1):
        print(f"note: cycle {number}: error {cycle.error_s * 1e12:+.2f} ps, {'early' if cycle.early else 'late'}, "
              f"word {cycle.correction:+g}, M {cycle.m_asked} counted {cycle.m_counted:.2f}: {reason}")

    def pin(node):
        time_axis, values = supply[node]
        return time_axis, values, -supply[f"i_{node}"][1]

    power = supply_power([pin(node) for node in pins], ref_edges[0], ref_edges[LIVE])
    return good, power, cycles, dtc_codes, dtc_delays


def pointer_at(words, when, vdd):
    return sum((level_at(*words[f"ptr{bit}"], when) > vdd / 2) << bit for bit in range(2))


def deck_divider(corner, first_live_ref):
    """Divider delay, phase spacings and DCO frequency of the live run, from its warm-up and live cycles."""
    vdd = corner.vdd
    folder = corner.folder
    waves = read_wrdata(folder / "loop_edges.data", EDGE_NAMES)
    words = read_wrdata(folder / "loop_words.data", WORD_NAMES)
    phases = read_wrdata(folder / "loop_phases.data", [f"ph{phase}" for phase in range(4)])
    fb = crossings(*waves["fb"], vdd / 2)
    fb = fb[fb > RESET_RELEASE + REF_PERIOD]
    # the count that ends at fb[i] runs on the pointer registered at fb[i - 1]
    pointers = [pointer_at(words, edge + 2e-9, vdd) for edge in fb[:-1]]
    rises = [crossings(*phases[f"ph{phase}"], vdd / 2) for phase in range(4)]
    rises = [edges[edges > RESET_RELEASE] for edges in rises]
    delay, spacings = divider_timing(rises, fb[1:], pointers)
    frequency = tank_frequency(waves, first_live_ref - 3 * REF_PERIOD, first_live_ref)
    return delay, spacings, frequency


def model_params(corner, curve, detector, phases, dtc):
    """LoopParams from the model bench's fits, as its fitted_params builds them, with the phases at the nominal
    sample."""
    return LoopParams(corner=corner.name, coarse=curve.coarse, f_center=curve.f_center, fine_center=curve.fine_center,
                      k1=curve.k1, k2=curve.k2, k_coarse=curve.k_coarse, divider_delay=float(phases.delays_s[0]),
                      phase_spacings=phases.spacings_s, dtc_delays=dtc.delays_s, detector_offset=detector.offset_s,
                      detector_window=detector.metastable_window_s,
                      source=f"block fits of the ten-cycle run at {corner.name}")


def start_mismatches(deck_codes, model_codes, deck_counts, model_counts):
    """Cycles (from 1) whose DTC code or count differs between the deck and the model."""
    columns = [np.asarray(values) for values in (deck_codes, model_codes, deck_counts, model_counts)]
    if any(column.ndim != 1 or column.size == 0 for column in columns) or len({column.size for column in columns}) != 1:
        raise ValueError("the codes and counts of both runs must be four sequences of one length")
    if not all(np.issubdtype(column.dtype, np.integer) for column in columns):
        raise ValueError("codes and counts must be whole numbers")
    deck_codes, model_codes, deck_counts, model_counts = columns
    return [int(cycle) + 1 for cycle in np.nonzero((deck_codes != model_codes) | (deck_counts != model_counts))[0]]


def compare_with_model(corner, params, setup, cycles, deck_codes, deck_delays, first_live_ref):
    """step_error_pct of the model on the fitted parameters, started from the deck's codes, start error and DCO."""
    delay, spacings, frequency = deck_divider(corner, first_live_ref)

    def picoseconds(values):
        return ", ".join(f"{value * 1e12:.1f}" for value in values)

    print(f"note: live run: DCO {frequency / 1e9:.6f} GHz in the warm-up, divider delay {delay * 1e12:.1f} ps, "
          f"phase spacings {picoseconds(spacings)} ps; the model's fit has {params.divider_delay * 1e12:.1f} ps and "
          f"{picoseconds(params.phase_spacings)} ps")
    transistors = np.array([cycle.error_s for cycle in cycles])
    result = ten_cycle_run(params, transistors[0], corner.folder / "model", setup, frequency=frequency)
    model = np.asarray(result["errors"], dtype=float)
    deck_counts = [cycle.m_asked for cycle in cycles]
    # The deck's own fb to DTC output delay against the fitted curve at the same code, from the first cycle on,
    # shows how much of any gap the DTC makes in place.
    delay_gap = np.array(deck_delays) - params.dtc_delays[np.array(deck_codes)]
    delay_gap -= delay_gap[0]
    with open(corner.folder / "loop_model.csv", "w") as table:
        table.write("cycle,transistor_error_ps,model_error_ps,transistor_code,model_code,transistor_count,"
                    "model_count,dtc_delay_gap_ps\n")
        for number, row in enumerate(zip(transistors, model, deck_codes, result["dtc_code"], deck_counts,
                                         result["counts"], delay_gap), start=1):
            ours, theirs, code, model_code, count, model_count, gap = row
            table.write(f"{number},{ours * 1e12:.4f},{theirs * 1e12:.4f},{code},{model_code},{count},{model_count},"
                        f"{gap * 1e12:.4f}\n")
            print(f"note: cycle {number}: transistors {ours * 1e12:+.2f} ps, model {theirs * 1e12:+.2f} ps, "
                  f"code {code}, M {count}, deck's DTC delay {gap * 1e12:+.2f} ps off the fitted curve")

    # A model that meets other codes is not on the deck's residue, so its errors can't be compared.
    differ = start_mismatches(deck_codes, result["dtc_code"], deck_counts, result["counts"])
    if differ:
        raise RunError(f"the model's DTC codes or counts differ from the deck's in cycles {differ}, so it did not "
                       "start as the deck did")
    return step_error_pct(transistors, model)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--frozen", action="store_true", help="keep the loop filter frozen through the live cycles")
    parser.add_argument("--step-scale", type=float, default=1.0, help="scale the time step (0.5 halves it)")
    arguments = parser.parse_args()
    corner = corner_from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)

    bench(corner, arguments)
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


def fit_line(name, result):
    return f"note: fit {name}: " + ", ".join(f"{key} {value}" for key, value in fits.figures(result).items())


def model_fit(name, function, corner):
    result, cpu = fit_in_folder(function, corner, FIT_FOLDER)
    print(fit_line(name, result))
    print(f"note: the model's {name} fit took {cpu:.1f} CPU s")
    return result, cpu


def bench(corner, arguments):
    # The DCO fit sets the deck's codes and is also the model's tuning curve.
    before = cpu_seconds()
    curve = fits.fit_dco_curve(corner)
    dco = DcoFit(coarse=curve.coarse, f_center=curve.f_center, fine_center=curve.fine_center, k1=curve.k1,
                 k2=curve.k2, k_coarse=curve.k_coarse, source="transistors")
    print(f"note: DCO tuning took {cpu_seconds() - before:.1f} CPU s")
    dtc_zero, dtc_lsb, _, dtc_cpu = fit_dtc(corner)
    print(f"note: DTC delay took {dtc_cpu:.1f} CPU s")
    kp = PROPORTIONAL_STEP / REF_PERIOD * F_TARGET / abs(dco.k1)
    parameters = {"CHANNEL_INT": CHANNEL_INT, "CHANNEL_FRAC": CHANNEL_FRAC,
                  "DTC_GAIN": int(round(DTC_GAIN_SCALE * REF_PERIOD / dtc_lsb)),
                  "DTC_PEDESTAL": int(round(PEDESTAL_TIME / dtc_lsb)),
                  "COARSE_CODE": dco.coarse, "GEAR_MODE": 3, "KP_HIGH": int(round(kp * FINE_SCALE))}
    word = dco.word_for(F_TARGET) - SDM_OFFSET_UNITS
    step = arguments.step_scale / F_TARGET / POINTS_PER_CYCLE
    print(f"note: coarse {dco.coarse}, fine {word:.2f}, {dco.k1 / 1e3:.2f} kHz/LSB from {dco.source}; "
          f"DTC {dtc_lsb * 1e15:.1f} fs/code; proportional step {kp:.2f} LSB")

    # Prerun with the loop frozen gives the DCO's own period in this deck. The fine word is then moved onto
    # channel, and the prerun's edges are scaled to the new period rather than simulated again.
    image = "loop.vvp"
    prerun_stop = RESET_RELEASE + REF_PERIOD + 4e-9
    parameters["FINE_PRESET"] = int(round(word * FINE_SCALE))
    compile_logic(corner, parameters | {"FREEZE": 1}, image)
    prerun_deck = loop_deck(corner, image, PRERUN_REF, prerun_stop, step, wave_files(live=False))
    _, prerun_cpu = run_ngspice(corner, "prerun", prerun_deck)
    print(f"note: prerun took {prerun_cpu:.1f} CPU s")
    waves = read_wrdata(corner.folder / "loop_edges.data", EDGE_NAMES)
    edges = dtc_edges(waves)
    if not 1 <= len(edges) <= WARM_UP:
        raise RunError(f"prerun: {len(edges)} DTC edges in {prerun_stop * 1e9:.1f} ns, 1 to {WARM_UP} expected")
    frequency = tank_frequency(waves, edges[0], prerun_stop)
    print(f"note: prerun: DCO {frequency / 1e9:.6f} GHz in the deck after the first feedback edge")
    word += (F_TARGET - frequency) / dco.k1
    parameters["FINE_PRESET"] = int(round(word * FINE_SCALE))
    clock = crossings(*waves["clk_ref"], corner.vdd / 2)
    # At typical the buffer's second edge still comes 3 ps early, so only the third is timed.
    ref_delay = reference_delay(clock, PRERUN_REF + 2 * REF_PERIOD, REF_PERIOD, prerun_stop, least=1)

    # Both runs' errors are taken from the detector's zero, so its fit comes before the live run.
    detector, detector_cpu = model_fit("detector", fits.fit_detector, corner)
    zero = detector.offset_s
    print(f"detector_zero_ps = {zero * 1e12:.3f}")

    # live run: the reference placed so the first live DTC edge is START_ERROR late at the detector
    first_live_dtc = edges[-1] * frequency / F_TARGET + (WARM_UP - len(edges) + 1) * REF_PERIOD
    first_live_ref = first_live_dtc - zero - START_ERROR
    # The live reference starts on a rise, as the prerun's does. A start on a fall leaves the buffer's AC
    # coupling off by the other sign, and at typical its delay then stayed 8 ps shorter for over 150 ns.
    source_rise = first_live_ref - ref_delay
    while source_rise - REF_PERIOD > 1e-9:
        source_rise -= REF_PERIOD
    if source_rise > RESET_RELEASE - 0.5e-9:
        raise RunError(f"the reference starts at {source_rise * 1e9:.2f} ns, too close to the reset release")
    # The logic counts falling clk_ref edges from the reset release, and the first live one follows first_live_ref.
    falls = source_rise + ref_delay + REF_PERIOD / 2 + REF_PERIOD * np.arange(40)
    if np.min(np.abs(falls - RESET_RELEASE)) < 0.3e-9:
        raise RunError("a falling reference edge meets the reset release, so the frozen cycles can't be counted")
    parameters["FREEZE_CYCLES"] = int(np.sum((falls > RESET_RELEASE) & (falls < first_live_ref)))
    compile_logic(corner, parameters | ({"FREEZE": 1} if arguments.frozen else {}), image)
    stop = first_live_ref + LIVE * REF_PERIOD + 0.5e-9
    _, cpu = run_ngspice(corner, "loop", loop_deck(corner, image, source_rise, stop, step, wave_files()))
    print(f"loop_cpu_s = {cpu:.1f}")

    try:
        good, power, cycles, deck_codes, deck_delays = measure(corner, first_live_ref, zero)
    except WaveError as failure:
        raise RunError(str(failure)) from None
    print(f"start_error_ps = {cycles[0].error_s * 1e12:.3f}")
    print(f"good_cycles = {good}")
    print(f"power_mw = {power * 1e3:.3f}")

    phases, phases_cpu = model_fit("phases", fits.fit_phases, corner)
    dtc, dtc_curve_cpu = model_fit("dtc", fits.fit_dtc_curve, corner)
    print(f"fit_cpu_s = {detector_cpu + phases_cpu + dtc_curve_cpu:.1f}")

    try:
        params = model_params(corner, curve, detector, phases, dtc)
        agreement = compare_with_model(corner, params, deck_setup(parameters), cycles, deck_codes, deck_delays,
                                       first_live_ref)
    except (WaveError, ValueError, RuntimeError) as failure:
        raise RunError(f"model comparison: {failure}") from None
    print(f"step_error_pct = {agreement:.2f}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, WaveError) as failure:
        print(f"loop: {failure}")
        sys.exit(1)
