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
                      PEDESTAL_TIME, REF_PERIOD, SDM_OFFSET_UNITS, RunError, buffer, corner_from_environment,
                      cpu_seconds, deck_head, driver, driver_bridge, driver_inputs, fit_dco, fit_dtc, logic_load,
                      reference_wave, run_ngspice, supplies)
from loop_measure import (Cycle, detector_zero, divider_timing, good_cycles, oscillation_frequency,  # noqa: E402
                          reference_delay, supply_power, timed_edges)
from model.params import DTC_CODES, LoopParams  # noqa: E402
from model.step_error import step_error_pct  # noqa: E402
from model.tencycle import ten_cycle_errors  # noqa: E402
from waves import WaveError, crossings, level_at, read_wrdata  # noqa: E402

WARM_UP = 5
LIVE = 10
START_ERROR = 30e-12            # DTC edge after the reference edge at the first live cycle
PROPORTIONAL_STEP = 3e-12       # phase moved in one reference cycle by the high gear's proportional path
RESET_RELEASE = 12e-9           # after the reference's first real edge, so the logic counts clean edges only
PRERUN_REF = 2e-9
REF_BUFFER_GUESS = 0.1e-9       # reference buffer delay assumed when the detector sweep is placed
COARSE_SLIDE, COARSE_CYCLES = 10e-12, 16
FINE_SLIDE, FINE_CYCLES = 1e-12, 12
OFFSET_CODE = 517
POINTS_PER_CYCLE = 50
KICK_START = 0.1e-9
KICK_TANK = (20e-3, 50e-12)     # amps and width of the start pulses
KICK_DIVIDER = (1e-3, 200e-12)
SUPPLIES = ("vdda", "vddd", "vddq")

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


def loop_deck(corner, image, first_rise, stop, step):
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

    fine = " ".join(f"v({net})" for net in IP_INPUTS if net[0] in "tb")
    control = [".control", f"tran {step / 10:.4e} {stop:.6e} 0 {step:.4e}",
               "wrdata loop_edges.data v(clk_ref) v(xip.dly_p) v(xip.dly_n) v(fb) v(early) "
               "v(xip.tank_p) v(xip.tank_n)",
               f"wrdata loop_words.data v(modulus) v(ptr0) v(ptr1) {fine}",
               "wrdata loop_supply.data " + " ".join(f"v({node}_pin) i(vsup_{node})" for node in SUPPLIES + ("vddl",)),
               "wrdata loop_phases.data v(xip.ph0) v(xip.ph1) v(xip.ph2) v(xip.ph3)",
               "rusage", ".endc", ".end", ""]
    deck.append("\n".join(control))
    return "".join(deck)


def detector_sweep(corner, name, dtc_delay, center, slide, cycles):
    """Errors and decisions of a sweep in which the feedback edge moves against the reference by slide a cycle.

    The reference buffer, DTC and detector are driven as in the loop. The errors are planned to run from
    center - cycles / 2 * slide upwards, and are returned as measured from the clock and DTC crossings.
    """
    vdd = corner.vdd
    start = PRERUN_REF + REF_PERIOD
    period = REF_PERIOD + slide
    first_fb = start + REF_BUFFER_GUESS + center - dtc_delay - cycles / 2 * slide
    deck = [deck_head(corner, "detector zero: DTC and detector with the reference buffer, feedback sliding"),
            supplies("vddd", "vddq"),
            f"vref ref_src 0 {reference_wave(PRERUN_REF, REF_PERIOD, 1.8, 150e-12)}\nrref ref_src ref_in 50\n",
            "xref ref_in clk_ref vddq vss ref_buffer\n",
            f"vfb fb_src 0 pulse(0 {vdd:.4f} {first_fb:.6e} 50p 50p 4.95n {period:.6e})\n",
            buffer("dfb", "fb_src", "fb", "vddd", "vss")]
    for bit in range(CODE_BITS):
        complement = 0 if OFFSET_CODE >> bit & 1 else vdd
        deck.append(f"vk{bit} k{bit}_src 0 {complement:.4f}\n" + driver(f"dk{bit}", f"k{bit}_src", f"k{bit}"))
    codes = " ".join(f"k{bit}" for bit in range(CODE_BITS))
    deck.append(f"xdtc fb {codes} dly_p dly_n vddq vss dtc\nxbbpd clk_ref dly_p dly_n early late vddq vss bbpd\n")
    for net in ("clk_ref", "early", "late"):
        deck.append(logic_load(net))
    stop = start + (cycles - 1) * REF_PERIOD + 0.55 * REF_PERIOD
    deck.append(f".control\ntran 1p {stop:.6e} 0 5p\nwrdata {name}.data v(clk_ref) v(dly_p) v(dly_n) v(early)\n"
                "rusage\n.endc\n.end\n")
    _, cpu = run_ngspice(corner, name, "".join(deck))
    waves = read_wrdata(corner.folder / f"{name}.data", ["clk_ref", "dly_p", "dly_n", "early"])
    clock = crossings(*waves["clk_ref"], vdd / 2)
    clock = clock[clock > start - 5e-9][:cycles]
    if len(clock) < cycles:
        raise RunError(f"{name}: {len(clock)} clock edges in the sweep, {cycles} needed")
    edges = dtc_edges(waves)
    errors, early = [], []
    for edge in clock:
        nearest = edges[np.argmin(np.abs(edges - edge))]
        errors.append(nearest - edge)
        early.append(level_at(*waves["early"], edge + 0.45 * REF_PERIOD) > vdd / 2)
    return np.array(errors), np.array(early), cpu


def fit_detector_zero(corner, dtc_delay):
    """Phase error, as this script measures it, at which the detector's decision flips.

    A coarse sweep finds the flip within one of its steps and a fine sweep over that step places it. The
    DTC's output skew and the detector's own offset both land in the figure.
    """
    errors, early, cpu = detector_sweep(corner, "detector_coarse", dtc_delay, 0.0, COARSE_SLIDE, COARSE_CYCLES)
    coarse = detector_zero(errors, early)
    planned = (np.arange(COARSE_CYCLES) - COARSE_CYCLES / 2) * COARSE_SLIDE
    placement = float(np.mean(errors - planned))
    errors, early, more = detector_sweep(corner, "detector_fine", dtc_delay, coarse - placement, FINE_SLIDE,
                                         FINE_CYCLES)
    return detector_zero(errors, early), cpu + more


def tank_frequency(waves, start, stop):
    time_axis, tank_p = waves["tank_p"]
    return oscillation_frequency(time_axis, tank_p - waves["tank_n"][1], start, stop)


def dtc_edges(waves):
    time_axis, dly_p = waves["dly_p"]
    rises = crossings(time_axis, dly_p - waves["dly_n"][1], 0.0, rising=True)
    if "fb" not in waves:
        return rises
    feedback_time, feedback = waves["fb"]
    return timed_edges(rises, crossings(feedback_time, feedback, 0.5 * np.max(feedback)))


EDGE_NAMES = ["clk_ref", "dly_p", "dly_n", "fb", "early", "tank_p", "tank_n"]
WORD_NAMES = ["modulus", "ptr0", "ptr1"] + [f"t{bit}" for bit in range(31)] + [f"b{bit}" for bit in range(4)]


def fine_integer(words, when, vdd):
    therm = sum(level_at(*words[f"t{bit}"], when) > vdd / 2 for bit in range(31))
    binary = sum((level_at(*words[f"b{bit}"], when) > vdd / 2) << bit for bit in range(4))
    return 16 * therm + binary


def measure(corner, first_live_ref, zero):
    vdd = corner.vdd
    folder = corner.folder
    waves = read_wrdata(folder / "loop_edges.data", EDGE_NAMES)
    words = read_wrdata(folder / "loop_words.data", WORD_NAMES)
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

    cycles = []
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

    good, verdicts = good_cycles(cycles)
    with open(folder / "loop_cycles.csv", "w") as table:
        table.write("cycle,error_ps,early,correction_lsb,m_asked,m_counted,good\n")
        for number, (cycle, (ok, _)) in enumerate(zip(cycles, verdicts), start=1):
            table.write(f"{number},{cycle.error_s * 1e12:.4f},{int(cycle.early)},{cycle.correction:g},"
                        f"{cycle.m_asked},{cycle.m_counted:.4f},{int(ok)}\n")
    for number, (cycle, (ok, reason)) in enumerate(zip(cycles, verdicts), start=1):
        print(f"note: cycle {number}: error {cycle.error_s * 1e12:+.2f} ps, {'early' if cycle.early else 'late'}, "
              f"word {cycle.correction:+g}, M {cycle.m_asked} counted {cycle.m_counted:.2f}: {reason}")

    def pin(node):
        time_axis, values = supply[node]
        return time_axis, values, -supply[f"i_{node}"][1]

    power = supply_power([pin(node) for node in pins], ref_edges[0], ref_edges[LIVE])
    return good, power, cycles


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


def compare_with_model(corner, dco, dtc_zero, dtc_lsb, cycles, first_live_ref):
    """step_error_pct of the model started as this run, with the parameters this script fitted."""
    delay, spacings, frequency = deck_divider(corner, first_live_ref)
    print(f"note: live run: DCO {frequency / 1e9:.6f} GHz in the warm-up, divider delay {delay * 1e12:.1f} ps, "
          f"phase spacings {', '.join(f'{value * 1e12:.1f}' for value in spacings)} ps")
    # Errors here are taken from the detector's own zero, so the model's detector has no offset of its own.
    params = LoopParams(corner=corner.name, coarse=dco.coarse, f_center=dco.f_center, fine_center=dco.fine_center,
                        k1=dco.k1, k2=dco.k2, k_coarse=dco.k_coarse, divider_delay=delay, phase_spacings=spacings,
                        dtc_delays=dtc_zero + dtc_lsb * np.arange(DTC_CODES), detector_offset=0.0,
                        detector_window=0.0, source="fits of the ten-cycle run")
    transistors = np.array([cycle.error_s for cycle in cycles])
    model = ten_cycle_errors(params, PROPORTIONAL_STEP, transistors[0], corner.folder / "model", frequency=frequency)
    with open(corner.folder / "loop_model.csv", "w") as table:
        table.write("cycle,transistor_error_ps,model_error_ps\n")
        for number, (ours, theirs) in enumerate(zip(transistors, model), start=1):
            table.write(f"{number},{ours * 1e12:.4f},{theirs * 1e12:.4f}\n")
    return step_error_pct(transistors, model)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--frozen", action="store_true", help="keep the loop filter frozen through the live cycles")
    parser.add_argument("--step-scale", type=float, default=1.0, help="scale the time step (0.5 halves it)")
    arguments = parser.parse_args()
    corner = corner_from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)

    # block fits at this corner
    dco = fit_dco(corner)
    print(f"note: DCO tuning took {cpu_seconds():.1f} CPU s")
    dtc_zero, dtc_lsb, _, dtc_cpu = fit_dtc(corner)
    zero, sweep_cpu = fit_detector_zero(corner, dtc_zero + OFFSET_CODE * dtc_lsb)
    print(f"note: DTC delay took {dtc_cpu:.1f} CPU s, detector zero {sweep_cpu:.1f}")
    print(f"detector_zero_ps = {zero * 1e12:.3f}")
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
    _, prerun_cpu = run_ngspice(corner, "prerun", loop_deck(corner, image, PRERUN_REF, prerun_stop, step))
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
    _, cpu = run_ngspice(corner, "loop", loop_deck(corner, image, source_rise, stop, step))
    print(f"loop_cpu_s = {cpu:.1f}")

    try:
        good, power, cycles = measure(corner, first_live_ref, zero)
    except WaveError as failure:
        raise RunError(str(failure)) from None
    print(f"start_error_ps = {cycles[0].error_s * 1e12:.3f}")
    print(f"good_cycles = {good}")
    print(f"power_mw = {power * 1e3:.3f}")

    try:
        agreement = compare_with_model(corner, dco, dtc_zero, dtc_lsb, cycles, first_live_ref)
    except (WaveError, ValueError, RuntimeError) as failure:
        raise RunError(f"model comparison: {failure}") from None
    print(f"step_error_pct = {agreement:.2f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, WaveError) as failure:
        print(f"loop: {failure}")
        sys.exit(1)
