#!/usr/bin/env python3
"""Settling run: DTC, detector and reference buffer on transistors, logic and a fitted DCO model in d_cosim."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from benchlib import (CHANNEL_FRAC, CHANNEL_INT, CODE_BITS, DTC_GAIN_SCALE, F_TARGET, FINE_SCALE,  # noqa: E402
                      PEDESTAL_TIME, REF_PERIOD, SDM_OFFSET_UNITS, RunError, buffer, corner_from_environment,
                      cpu_seconds, crossings, deck_head, driver, driver_bridge, driver_inputs, fit_dco_from_transistors,
                      fit_dtc, logic_load, measured, read_waves, reference_wave, run_ngspice, supplies)
import dco_tune  # noqa: E402
from lock_time import LockError, lock_time, read_eprint  # noqa: E402
from loop_measure import detector_residual  # noqa: E402
from waves import WaveError, read_wrdata  # noqa: E402

from model.params import LoopParams  # noqa: E402

START_ERROR = 30e-12                       # DTC edge after the reference edge
START_FREQ_ERROR = -0.4e6                  # DCO slow, so the phase error first grows
HOLD_CYCLES = 256
LMS_MU = 3                                 # the register block's reset step
RUN_END = 22.6e-6                          # room for a lock at 20 us plus the hold
CALIBRATION_EDGE = 2
CALIBRATION_TOLERANCE = 0.5e-12

REF_DELAY = 2e-9
RESET_FALL = 1e-9
RESET_RELEASE = 9e-9
DIVIDER_STEP_DIVISORS = (30, 36, 40)


# fits at the corner

def fit_dco(corner):
    # The search starts on the nominal set's band for the channel and takes the nominal coarse step for its
    # first jump, as the model bench's DCO fit does. It then ends on the same code after two or three tuning
    # runs rather than four or five, and the fit at that code is the same run.
    nominal = LoopParams.nominal()
    return fit_dco_from_transistors(corner, dco_tune, start=nominal.coarse_for(F_TARGET),
                                    nominal_step=nominal.k_coarse)


def fit_divider_delay(corner):
    """Delay from a rising edge of ph0 to the fb edge it gives, pointer at 0, phases from kit buffers."""
    half = 0.5 / F_TARGET
    period = 4 * half
    # the second fb edge comes near 21.2 ns at the slow corner
    stop = 22.5e-9
    deck = [deck_head(corner, "divider delay from ph0 to fb at the channel frequency", klu=False), supplies("vddd")]
    for phase in range(4):
        delay = 1e-9 + phase * half
        deck.append(f"vph{phase} ph{phase}_src 0 pulse(0 {{vdd}} {delay:.6e} 40p 40p {half * 2 - 40e-12:.6e} "
                    f"{period:.6e})\n")
        deck.append(buffer(f"ph{phase}", f"ph{phase}_src", f"ph{phase}", "vddd", "vss"))
    deck.append("vrst rst_src 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)\n")
    deck.append(driver("rst", "rst_src", "rstn"))
    deck.append("vhigh high 0 {vdd}\n")
    deck.append(driver("mod", "high", "modulus") + driver("ptr0", "high", "ptr0") + driver("ptr1", "high", "ptr1"))
    deck.append("xcount ph0 modulus rstn tc mid vddd vss mmd_tspc\n")
    deck.append("xselect ph0 ph1 ph2 ph3 tc mid ptr0 ptr1 rstn fb vddd vss phase_select\n")
    deck.append(logic_load("fb"))
    # Before the ground had its paddle path, it rang after every clock edge, and at some largest steps the
    # integration stopped with "timestep too small" on vss (half / 12 at ff_n40C_1v89, half / 30 at
    # tt_27C_1v80). Each step below is still tried in turn on that error alone, and the delay agrees within
    # 0.2 ps between those that run.
    body = "".join(deck)
    cpu = 0.0
    for divisor in DIVIDER_STEP_DIVISORS:
        control = f".control\ntran 2p {stop:.6e} 0 {half / divisor:.4e}\nwrdata divider_waves.data v(ph0) v(fb)\n.endc\n.end\n"
        try:
            _, run_cpu = run_ngspice(corner, "divider", body + control)
        except RunError as error:
            if "timestep too small" not in str(error).lower() or divisor == DIVIDER_STEP_DIVISORS[-1]:
                raise
            print(f"note: divider fit: largest step half / {divisor} stopped on timestep too small, next step tried")
            continue
        cpu += run_cpu
        print(f"note: divider fit ran with a largest step of half / {divisor}")
        break
    time_axis, (ph0, fb) = read_waves(corner.folder / "divider_waves.data", 2)
    level = corner.vdd / 2
    ph0_edges = crossings(time_axis, ph0, level)
    fb_edges = crossings(time_axis, fb, level)
    delays = []
    for edge in fb_edges:
        before = ph0_edges[ph0_edges < edge]
        if len(before):
            delays.append(edge - before[-1])
    if len(delays) < 2:
        raise RunError(f"divider: {len(fb_edges)} fb edges in {stop * 1e9:.0f} ns, too few to fit a delay")
    if abs(delays[-1] - delays[-2]) > 2e-12:
        raise RunError(f"divider: ph0 to fb delay moves from {delays[-2] * 1e12:.2f} to {delays[-1] * 1e12:.2f} ps")
    return delays[-1], cpu


# the closed-loop run

def compile_logic(corner, parameters):
    sources = [ROOT / "tb" / "settle_top.sv", ROOT / "tb" / "dco_divider_model.sv", ROOT / "tb" / "pll_top_cosim.sv"]
    sources += sorted((ROOT / "rtl").glob("*.sv"))
    command = ["iverilog", "-g2012", "-o", "settle.vvp", "-s", "settle_top"]
    command += [f"-Psettle_top.{name}={value}" for name, value in parameters.items()]
    command += [str(path) for path in sources]
    result = subprocess.run(command, cwd=corner.folder, capture_output=True, text=True)
    (corner.folder / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"iverilog failed: {(result.stdout + result.stderr).strip()[:2000]}")


def loop_deck(corner, stop, has_ref_buffer, waves=False, stop_after_lock=True):
    vdd = corner.vdd
    deck = [deck_head(corner, "closed loop: DTC, detector and reference buffer on transistors, logic and DCO model "
                              "in d_cosim", klu=False), supplies("vddd", "vddq")]

    # The source starts at its mean, as a reference that has long been running, so the reference buffer's
    # bias tee starts settled. A first half-swing edge leads into the repeating square.
    deck.append("* reference, 1.8 V square from 50 ohm with 150 ps edges\n")
    deck.append(f"vref ref_src 0 {reference_wave(REF_DELAY, REF_PERIOD, 1.8, 150e-12)}\n")
    deck.append("rref ref_src ref_in 50\n")
    if has_ref_buffer:
        deck.append("xref ref_in clk_ref vddq vss ref_buffer\n")
    else:
        deck.append("xref1 ref_in vss vss vddq vddq ref_mid sky130_fd_sc_hd__inv_2\n")
        deck.append("xref2 ref_mid vss vss vddq vddq clk_ref sky130_fd_sc_hd__inv_4\n")

    deck.append("\n* logic and DCO model\n")
    deck.append(f".model to_logic adc_bridge(in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1p "
                "fall_delay=1p)\n")
    # An unknown bit drives low, so it never puts a mid-rail level on the kit cells.
    deck.append(f".model to_analog dac_bridge(out_low=0 out_high={vdd:.4f} out_undef=0 t_rise=50p t_fall=50p)\n")
    deck.append(driver_bridge(vdd))
    deck.append('.model logic d_cosim(simulation="ivlng" sim_args=["settle.vvp"] delay=1p)\n')
    deck.append(f"vrst rst_src 0 pwl(0 {vdd} {RESET_FALL:.3e} {vdd} {RESET_FALL + 50e-12:.4e} 0 "
                f"{RESET_RELEASE:.3e} 0 {RESET_RELEASE + 50e-12:.4e} {vdd})\n")
    deck.append("abridge_in [clk_ref early late rst_src] [clk_d early_d late_d rstn_d] to_logic\n")
    code_digital = " ".join(f"k{bit}_d" for bit in range(CODE_BITS))
    code_analog = " ".join(f"k{bit}_a" for bit in range(CODE_BITS))
    # ivlng maps the first node of a bracketed list to the most significant bit of the port
    code_msb_first = " ".join(f"k{bit}_d" for bit in reversed(range(CODE_BITS)))
    deck.append(f"alogic [rstn_d late_d early_d clk_d] [lock_d {code_msb_first} fb_d] logic\n")
    deck.append("abridge_out [fb_d lock_d] [fb_a lock_a] to_analog\n")
    deck.append(driver_inputs("codes", code_digital.split(), code_analog.split()))

    deck.append("\n* selector's output stage and the logic's drivers into the DTC, DTC into the detector\n")
    deck.append(buffer("dfb", "fb_a", "fb", "vddd", "vss"))
    for bit in range(CODE_BITS):
        deck.append(driver(f"dk{bit}", f"k{bit}_a", f"k{bit}"))
    codes = " ".join(f"k{bit}" for bit in range(CODE_BITS))
    deck.append(f"xdtc fb {codes} dly_p dly_n vddq vss dtc\n")
    deck.append("xbbpd clk_ref dly_p dly_n early late vddq vss bbpd\n")

    deck.append("\n* logic inputs as loads\n")
    for net in ("clk_ref", "early", "late"):
        deck.append(logic_load(net))

    # Only the vectors read afterwards are kept. Saving every node took 2.4 GB in the full run.
    kept = ["v(clk_ref)", "v(dly_p)", "v(dly_n)", "v(lock_a)", "i(vsup_vddq)"] + (["v(fb_a)"] if waves else [])
    deck.append(f"\n.save {' '.join(kept)}\n")

    # The run stops HOLD_CYCLES after the first rise of lock, or at stop when lock never comes. ngspice
    # substitutes and echoes a vector with six significant digits (100 ps at 10 us), so the run goes on
    # for one more reference period to keep the whole hold inside the end time it reports.
    control = [".control"]
    if stop_after_lock:
        control.append(f"stop when v(lock_a) > {vdd / 2:.4f}")
    control.append(f"tran 2p {stop:.6e} 0 100p")
    if stop_after_lock:
        control += ["let lock_seen = time[length(time) - 1]",
                    f"if lock_seen < {stop - 1e-12:.6e}",
                    f"  let hold_end = lock_seen + {(HOLD_CYCLES + 1) * REF_PERIOD:.6e}",
                    "  delete all",
                    "  stop when time > $&hold_end",
                    "  resume",
                    "end"]
    control += ["let run_end = time[length(time) - 1]", "echo run_end = $&run_end"]
    if waves:
        control.append("wrdata loop_waves.data v(clk_ref) v(dly_p) v(dly_n) v(fb_a)")
    else:
        control.append("wrdata settle_edges.data v(clk_ref) v(dly_p) v(dly_n)")
    control += ["eprint lock_d > lock_events.txt",
                f"meas tran vddq_avg avg i(vsup_vddq) from={RESET_RELEASE:.3e} to=$&run_end", ".endc", ".end", ""]
    deck.append("\n".join(control))
    return "".join(deck)


def check_feedback_timing(corner, analog_edges):
    """The fb edges that reach the DTC must follow the model's own edges by one fixed bridge delay."""
    try:
        model_edges = np.loadtxt(corner.folder / "settle_trace.txt", ndmin=2)[:, 0] * 1e-12
    except (OSError, ValueError, IndexError) as error:
        raise RunError(f"feedback trace: {error}") from None
    count = min(len(model_edges), len(analog_edges))
    if count < CALIBRATION_EDGE or abs(len(model_edges) - len(analog_edges)) > 1:
        raise RunError(f"{len(model_edges)} feedback edges in the model and {len(analog_edges)} at the DTC")
    delays = analog_edges[:count] - model_edges[:count]
    if np.ptp(delays) > 1e-12:
        raise RunError(f"feedback bridge delay moves by {np.ptp(delays) * 1e12:.2f} ps between edges")


def calibration_error(corner, rising):
    """Error of the CALIBRATION_EDGE-th DTC edge after reset, from the analog waveforms of a short run."""
    time_axis, (clock, out_p, out_n, feedback) = read_waves(corner.folder / "loop_waves.data", 4)
    check_feedback_timing(corner, crossings(time_axis, feedback, corner.vdd / 2))
    clock_edges = crossings(time_axis, clock, corner.vdd / 2)
    dtc_edges = crossings(time_axis, out_p - out_n, 0.0, rising)
    dtc_edges = dtc_edges[dtc_edges > RESET_RELEASE]
    if len(dtc_edges) < CALIBRATION_EDGE:
        raise RunError(f"calibration: only {len(dtc_edges)} DTC edges after reset")
    edge = dtc_edges[CALIBRATION_EDGE - 1]
    nearest = clock_edges[np.argmin(np.abs(clock_edges - edge))]
    return edge - nearest


def residual(corner, rising):
    """rms and mean error at the detector over the last HOLD_CYCLES reference cycles of the run."""
    waves = read_wrdata(corner.folder / "settle_edges.data", ["clk_ref", "dly_p", "dly_n"])
    time_axis, out_p = waves["dly_p"]
    clock = crossings(*waves["clk_ref"], corner.vdd / 2)
    return detector_residual(clock, crossings(time_axis, out_p - waves["dly_n"][1], 0.0, rising), HOLD_CYCLES)


def model_parameters(dco, divider_delay, dtc_lsb, first_edge, gain_scale=1.0):
    # The LMS trims the fitted gain as it does in the product. A forced gain must stay where it was put.
    forced = gain_scale != 1.0
    word_target = dco.word_for(F_TARGET)
    word_start = dco.word_for(F_TARGET + START_FREQ_ERROR)
    return {
        "CHANNEL_INT": CHANNEL_INT,
        "CHANNEL_FRAC": CHANNEL_FRAC,
        "DTC_GAIN": int(round(gain_scale * DTC_GAIN_SCALE * REF_PERIOD / dtc_lsb)),
        "DTC_PEDESTAL": int(round(PEDESTAL_TIME / dtc_lsb)),
        "COARSE_CODE": dco.coarse,
        "FINE_PRESET": int(round((word_start - SDM_OFFSET_UNITS) * FINE_SCALE)),
        "F_CENTER_HZ": f"{dco.f_center:.6f}",
        "FINE_CENTER": f"{dco.fine_center:.6f}",
        "KF1_HZ": f"{dco.k1:.6f}",
        "KF2_HZ": f"{dco.k2:.9f}",
        "COARSE_CENTER": dco.coarse,
        "KC_HZ": f"{dco.k_coarse:.3f}",
        "DIV_DELAY_PS": f"{divider_delay * 1e12:.4f}",
        "FIRST_EDGE_PS": f"{first_edge * 1e12:.4f}",
        "LMS_ENABLE": 0 if forced else 1,
        "LMS_MU": LMS_MU,
    }, word_target, word_start


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cycles", type=int, help="run this many reference cycles, for timing, and skip lock")
    parser.add_argument("--dtc-gain-scale", type=float, default=1.0,
                        help="scale the DTC gain given to the logic; any value but 1 makes a lock that holds fail")
    arguments = parser.parse_args()
    forced = arguments.dtc_gain_scale != 1.0
    corner = corner_from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)
    netlist_text = corner.netlist.read_text()
    has_ref_buffer = re.search(r"^\s*\.subckt\s+ref_buffer\b", netlist_text, re.M | re.I) is not None
    if not has_ref_buffer:
        print("note: no ref_buffer in the netlist, two kit inverters stand in")

    # fits
    dco = fit_dco(corner)
    print(f"note: DCO curve from {dco.source}: coarse {dco.coarse}, {dco.f_center / 1e9:.6f} GHz at word "
          f"{dco.fine_center:g}, {dco.k1 / 1e3:.3f} kHz/LSB, {dco.k2:.4g} Hz/LSB^2")
    divider_delay, _ = fit_divider_delay(corner)
    dtc_zero, dtc_lsb, rising, _ = fit_dtc(corner, klu=False)
    print(f"divider_delay_ps = {divider_delay * 1e12:.3f}")
    print(f"dtc_zero_delay_ps = {dtc_zero * 1e12:.3f}")
    print(f"dtc_lsb_fs = {dtc_lsb * 1e15:.3f}")

    # start phase, set on a short run and checked again
    first_edge = REF_DELAY + REF_PERIOD - dtc_zero - 100e-12
    error = None
    for attempt in range(5):
        parameters, word_target, word_start = model_parameters(dco, divider_delay, dtc_lsb, first_edge,
                                                               arguments.dtc_gain_scale)
        compile_logic(corner, parameters)
        stop = REF_DELAY + (CALIBRATION_EDGE + 2) * REF_PERIOD
        deck = loop_deck(corner, stop, has_ref_buffer, waves=True, stop_after_lock=False)
        run_ngspice(corner, f"calibrate{attempt}", deck)
        error = calibration_error(corner, rising)
        if abs(error - START_ERROR) < CALIBRATION_TOLERANCE:
            break
        first_edge += START_ERROR - error
    else:
        raise RunError(f"start phase error did not settle to {START_ERROR * 1e12:.0f} ps "
                       f"(last {error * 1e12:.2f} ps)")
    print(f"start_error_ps = {error * 1e12:.3f}")
    print(f"note: fine word {word_target:.2f} is on channel, the run starts at {word_start:.2f} "
          f"({START_FREQ_ERROR / 1e6:+.2f} MHz)")
    if forced:
        print(f"note: DTC gain forced to {arguments.dtc_gain_scale:g} of its fitted value ({parameters['DTC_GAIN']})")

    # the run
    timing = arguments.cycles is not None
    stop = REF_DELAY + arguments.cycles * REF_PERIOD if timing else RUN_END
    deck = loop_deck(corner, stop, has_ref_buffer, stop_after_lock=not timing)
    log, cpu = run_ngspice(corner, "settle", deck)
    stop = measured(log, "run_end", "settle")
    cycles = int(round(stop / REF_PERIOD))
    print(f"cycles = {cycles}")
    print(f"cpu_ms_per_cycle = {cpu / cycles * 1e3:.2f}")
    print(f"vddq_ma = {-measured(log, 'vddq_avg', 'settle') * 1e3:.4f}")

    status = 0
    if not timing:
        try:
            lock_times, lock_values = read_eprint(corner.folder / "lock_events.txt")
            lock = lock_time(lock_times, lock_values, stop, HOLD_CYCLES * REF_PERIOD)
            print(f"lock_us = {lock * 1e6:.4f}")
            holds = True
        except LockError as failure:
            print(f"note: {failure}")
            holds = False
        print(f"lock_holds = {int(holds)}")
        try:
            rms, mean = residual(corner, rising)
        except WaveError as failure:
            raise RunError(str(failure)) from None
        print(f"residual_ps = {rms * 1e12:.3f}")
        print(f"note: mean error at the detector over the last {HOLD_CYCLES} cycles {mean * 1e12:+.2f} ps")
        # With the gain forced the run shows whether the lock flag sees the residue, so a lock that holds fails.
        if holds == forced:
            print(f"settle: {'a lock held with the DTC gain forced' if forced else 'no lock that holds'}")
            status = 1

    print(f"cpu_s = {cpu_seconds():.1f}")
    return status


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RunError as failure:
        print(f"settle: {failure}")
        sys.exit(1)
