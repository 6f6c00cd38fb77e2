#!/usr/bin/env python3
"""Reference spur bench: supply ripple and divider kickback at 100 MHz, turned into FM of the DCO."""

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))
from benchlib import (CHANNEL_FRAC, CHANNEL_INT, CODE_BITS, F_TARGET, PEDESTAL_TIME, REF_PERIOD,  # noqa: E402
                      STDCELLS, RunError, corner_from_environment, reference_wave, run_ngspice)
from model.spur import tone_dbc_from_fm  # noqa: E402
from waves import WaveError, crossings, read_wrdata  # noqa: E402

COIL_HENRY = 1e-9                 # differential inductance of the coil model
POINTS_PER_CYCLE = 50
AGGRESSOR_POINTS_PER_CYCLE = 36
SUPPLY_STEP = 0.05                # volts, for the pushing runs
FINE_CENTER = 256
FINE_STEP = 32                    # two thermometer segments
BAND_CODES = (20, 44)
BAND_STOP = 3.5e-9
BAND_SETTLE = 1.5e-9
PUSH_STOP = 5.5e-9
PUSH_SETTLE = 2e-9

RESET_RELEASE = 2e-9
# First rise of the reference source, placed so that clk_ref meets the DTC's output edge as in lock.
# The first fb edge comes 8.5 to 9 ns after the divider's release, and the DTC's delay exceeds the
# reference buffer's by 0.3 to 0.6 ns.
REFERENCE_RISE = 1.0e-9
WINDOW_START = 12e-9
WINDOW_PERIODS = 2
HARMONICS = 10
DTC_LSB_NOMINAL = 0.39e-12        # only sets the code pattern's scale

FINE_LINES = [f"t{bit}" for bit in range(31)] + [f"b{bit}" for bit in range(4)] + [f"d{bit}" for bit in range(3)]
COARSE_LINES = [f"c{bit}" for bit in range(6)]


# Measurements

def tank_crossings(time_axis, differential, frequency, start, stop):
    """Zero crossings of the differential tank between start and stop, with the trapezoidal rule's phase lag
    taken out.

    Trapezoidal integration runs an LC tank slow by (2 / wh) atan(wh / 2) at a time step h. The steps shrink
    around every edge of the divider and the DTC, so the lag grows faster in some parts of a reference
    period than in others and reads as FM at the reference's harmonics. We add the lag back at each crossing.
    """
    time_axis = np.asarray(time_axis, float)
    edges = np.sort(np.concatenate([crossings(time_axis, differential, 0.0, True),
                                    crossings(time_axis, differential, 0.0, False)]))
    steps = np.diff(time_axis)
    if np.any(steps <= 0):
        raise RunError("the time axis does not increase")
    phase_step = 2 * np.pi * frequency * steps
    slow = 2 / phase_step * np.arctan(phase_step / 2) - 1
    lag = np.concatenate([[0.0], np.cumsum(slow * steps)])
    edges = edges + np.interp(edges, time_axis, lag)
    return edges[(edges >= start) & (edges <= stop)]


def tank_frequency(time_axis, differential, start, stop):
    """Mean frequency from a line fit to the zero crossings of the differential tank between start and stop."""
    rough = crossings(time_axis, differential, 0.0, True)
    rough = rough[(rough >= start) & (rough <= stop)]
    if rough.size < 4:
        raise RunError(f"only {rough.size} tank cycles between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    edges = tank_crossings(time_axis, differential, (rough.size - 1) / (rough[-1] - rough[0]), start, stop)
    if edges.size < 8:
        raise RunError(f"only {edges.size} tank crossings between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    half_periods = np.arange(edges.size)
    slope = np.polyfit(half_periods, edges, 1)[0]
    spread = np.diff(edges) / slope
    if np.max(np.abs(spread - 1)) > 0.2:
        raise RunError("tank half periods differ by more than 20 %, the oscillator is not steady")
    return 1 / (2 * slope)


def harmonic_phasors(time_axis, value, start, periods, period, harmonics):
    """Complex peak amplitudes at 1..harmonics times 1/period over whole periods from start.

    A Hann window over the whole number of periods keeps every harmonic on its own bin and stops the
    DCO's much larger tones near 1.5 and 3 GHz from leaking into them.
    """
    stop = start + periods * period
    if time_axis[0] > start or time_axis[-1] < stop:
        raise RunError(f"the waveform covers {time_axis[0] * 1e9:.2f} to {time_axis[-1] * 1e9:.2f} ns, "
                       f"not the window {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    samples = periods * 2048
    grid = start + np.arange(samples) * (stop - start) / samples
    window = np.hanning(samples + 1)[:-1]
    spectrum = np.fft.rfft(np.interp(grid, time_axis, value) * window)
    scale = 2 / np.sum(window)
    return np.array([spectrum[n * periods] * scale for n in range(1, harmonics + 1)])


def cycle_capacitance(time_axis, voltage, current, edges):
    """Capacitance seen by a tank node in each DCO cycle, from the fundamental of its voltage and current.

    edges are the rising zero crossings of the differential tank. The current is the one flowing into the
    load, so a capacitor gives a positive figure. Returns the cycles' middle times and capacitances.
    """
    if len(edges) < 3:
        raise RunError("fewer than three tank cycles to read the load from")
    middles, values = [], []
    for first, last in zip(edges[:-1], edges[1:]):
        grid = np.linspace(first, last, 129)[:-1]
        omega = 2 * np.pi / (last - first)
        phasor = np.exp(-1j * omega * (grid - first))
        volts = np.mean(np.interp(grid, time_axis, voltage) * phasor)
        amps = np.mean(np.interp(grid, time_axis, current) * phasor)
        if abs(volts) == 0:
            raise RunError("the tank node does not swing")
        middles.append(0.5 * (first + last))
        values.append((amps / volts).imag / omega)
    return np.array(middles), np.array(values)


def fitted_harmonics(times, values, period, harmonics, trend=2):
    """Complex peak amplitudes of a sampled signal at 1..harmonics times 1/period, by least squares with a
    polynomial trend of the given order taken out alongside."""
    times = np.asarray(times, float)
    values = np.asarray(values, float)
    if times.size != values.size or times.size < 2 * harmonics + trend + 4:
        raise RunError(f"{times.size} samples are too few to fit {harmonics} harmonics")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise RunError("a sample to fit is not a finite number")
    centre = times - times.mean()
    scale = np.ptp(centre) or 1.0
    columns = [(centre / scale) ** order for order in range(trend + 1)]
    for n in range(1, harmonics + 1):
        angle = 2 * np.pi * n * times / period
        columns += [np.cos(angle), np.sin(angle)]
    solution = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)[0]
    pairs = solution[trend + 1:].reshape(harmonics, 2)
    return pairs[:, 0] - 1j * pairs[:, 1]


def crossing_deviation(edges, period, harmonics):
    """Peak frequency deviation in Hz at each harmonic of 1/period, from the tank's zero crossing times."""
    edges = np.asarray(edges, float)
    half_periods = np.arange(edges.size)
    slope = np.polyfit(half_periods, edges, 1)[0]
    carrier = 1 / (2 * slope)
    time_error = edges - (edges[0] + half_periods * slope)
    amplitudes = np.abs(fitted_harmonics(edges, time_error, period, harmonics))
    modulation = np.arange(1, harmonics + 1) / period
    return 2 * np.pi * carrier * amplitudes * modulation, carrier


def spur_from_parts(parts_hz, modulation_hz):
    """Spur in dBc from the sum of the parts' deviations, taken in phase as the worst case."""
    total = float(np.sum(np.abs(parts_hz)))
    return tone_dbc_from_fm(total, modulation_hz), total


# Decks

def deck_head(corner, title):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return "\n".join([f"* {title}", f".include {corner.header}", f".include {corner.netlist}",
                      f".include {ROOT / 'spice' / 'coil_pi.spice'}", f".include {ROOT / 'benches' / 'package.spice'}",
                      f".include {Path(pdk) / STDCELLS}", ".option method=trap", ""])


def supplies():
    """Every pin through the package, vss and vssl back to node 0 through their own bond wires."""
    lines = ["* supplies and grounds through the package"]
    lines.append("vgnd vss_pin 0 0\nxgnd vss vss_pin package_ground")
    lines.append("vgndl vssl_pin 0 0\nxgndl vssl vssl_pin package_ground")
    for pin, ground in (("vdda", "vss"), ("vddd", "vss"), ("vddq", "vss"), ("vddl", "vssl")):
        lines.append(f"vsup_{pin} {pin}_pin 0 {{vdd}}\nxpkg_{pin} {pin}_pin {pin} {ground} package_supply")
    return "\n".join(lines) + "\n"


def logic_driver(name, source, output):
    return f"xdrv_{name} {source} vssl vssl vddl vddl {output} sky130_fd_sc_hd__buf_2\n"


def oscillator(coarse, fine_word, vdd):
    """Core, banks and coil on vdda, with the bank codes re-driven by kit buffers on vcode at the banks.

    vcode is vdda through a 0 V source, so the pushing runs can move the code drivers' supply alone.
    """
    therm, binary = divmod(fine_word, 16)
    levels = {f"c{bit}": coarse >> bit & 1 for bit in range(6)}
    levels |= {f"t{bit}": int(bit < therm) for bit in range(31)}
    levels |= {f"b{bit}": binary >> bit & 1 for bit in range(4)}
    levels |= {f"d{bit}": 0 for bit in range(3)}
    lines = ["* oscillator with its bias", "vcode vcode vdda 0",
             "ven en_in 0 {vdd}", logic_driver("en", "en_in", "en").rstrip(),
             "vbypass bypass_in 0 0", logic_driver("bypass", "bypass_in", "bypass").rstrip(),
             "xbias en vbn vbp vdda vss bias",
             "xcore tank_p tank_n vbp en bypass vdda vss dco_core",
             f"xcoarse tank_p tank_n {' '.join(COARSE_LINES)} vdda vss cap_bank_coarse",
             f"xfine tank_p tank_n {' '.join(FINE_LINES)} vdda vss cap_bank_fine",
             "xcoil tank_p tank_n vss coil_pi"]
    for line in COARSE_LINES + FINE_LINES:
        lines.append(f"v{line} {line}_in 0 {vdd * levels[line]:.4f}")
        lines.append(f"xcd_{line} {line}_in vss vss vcode vcode {line} sky130_fd_sc_hd__buf_2")
    return "\n".join(lines) + "\n"


def step_for(frequency, points=POINTS_PER_CYCLE):
    return 1 / (frequency * points)


def band_frequencies(corner):
    """DCO frequency at the middle fine word for two coarse codes."""
    deck = [deck_head(corner, "refspur: DCO frequency at two coarse codes"), supplies(),
            oscillator(BAND_CODES[0], FINE_CENTER, corner.vdd), ".ic v(tank_p)=0.9 v(tank_n)=0.6\n"]
    step = step_for(F_TARGET)
    control = [".control"]
    for index, code in enumerate(BAND_CODES):
        if index:
            control += [f"alter vc{bit} dc = {corner.vdd * (code >> bit & 1):.4f}" for bit in range(6)]
        control += [f"tran {step / 10:.4e} {BAND_STOP:.4e} 0 {step:.4e}",
                    f"wrdata band_{code}.data v(tank_p) v(tank_n)"]
    control += ["rusage", ".endc", ".end", ""]
    deck.append("\n".join(control))
    _, cpu = run_ngspice(corner, "refspur_band", "".join(deck))
    frequencies = []
    for code in BAND_CODES:
        waves = read_wrdata(corner.folder / f"band_{code}.data", ["tank_p", "tank_n"])
        time_axis, tank_p = waves["tank_p"]
        frequencies.append(tank_frequency(time_axis, tank_p - waves["tank_n"][1], BAND_SETTLE, BAND_STOP))
    return frequencies, cpu


def coarse_for(frequencies, target):
    """Coarse code whose middle word is nearest target, with 1/f^2 taken as linear in the code."""
    inverse = [1 / value ** 2 for value in frequencies]
    slope = (inverse[1] - inverse[0]) / (BAND_CODES[1] - BAND_CODES[0])
    if slope <= 0:
        raise RunError("the DCO does not slow down as the coarse code rises")
    code = BAND_CODES[0] + (1 / target ** 2 - inverse[0]) / slope
    return int(np.clip(round(code), 0, 63))


PUSH_CASES = ("nominal", "vdda", "vss", "code", "fine")


def pushing(corner, coarse):
    """Frequency at the nominal point and with vdda, vss, the code drivers' supply and the fine word moved."""
    vdd = corner.vdd
    deck = [deck_head(corner, "refspur: DCO gain and supply pushing"), supplies(),
            oscillator(coarse, FINE_CENTER, vdd), ".ic v(tank_p)=0.9 v(tank_n)=0.6\n"]
    step = step_for(F_TARGET)
    run = [f"tran {step / 10:.4e} {PUSH_STOP:.4e} 0 {step:.4e}"]
    therm = FINE_CENTER // 16
    moves = {"nominal": ([], []),
             "vdda": ([f"alter vsup_vdda dc = {vdd + SUPPLY_STEP:.4f}"], [f"alter vsup_vdda dc = {vdd:.4f}"]),
             "vss": ([f"alter vgnd dc = {SUPPLY_STEP:.4f}"], ["alter vgnd dc = 0"]),
             "code": ([f"alter vcode dc = {SUPPLY_STEP:.4f}"], ["alter vcode dc = 0"]),
             "fine": ([f"alter vt{bit} dc = {vdd:.4f}" for bit in range(therm, therm + FINE_STEP // 16)], [])}
    control = [".control"]
    for case in PUSH_CASES:
        apply, undo = moves[case]
        control += apply + run + [f"wrdata push_{case}.data v(tank_p) v(tank_n)"] + undo
    control += ["rusage", ".endc", ".end", ""]
    deck.append("\n".join(control))
    _, cpu = run_ngspice(corner, "refspur_push", "".join(deck))
    frequency = {}
    for case in PUSH_CASES:
        waves = read_wrdata(corner.folder / f"push_{case}.data", ["tank_p", "tank_n"])
        time_axis, tank_p = waves["tank_p"]
        frequency[case] = tank_frequency(time_axis, tank_p - waves["tank_n"][1], PUSH_SETTLE, PUSH_STOP)
        if case == "nominal":
            settled = tank_p[time_axis >= PUSH_SETTLE]
            swing = (float(np.mean(settled)), float(np.ptp(settled) / 2))
    return frequency, swing, cpu


def compile_stimulus(corner, gain_codes, pedestal_codes):
    command = ["iverilog", "-g2012", "-s", "refspur_stim", "-o", "refspur_stim.vvp",
               f"-Prefspur_stim.CHANNEL_INT={CHANNEL_INT}", f"-Prefspur_stim.CHANNEL_FRAC={CHANNEL_FRAC}",
               f"-Prefspur_stim.GAIN={gain_codes}", f"-Prefspur_stim.PEDESTAL={pedestal_codes}",
               f"-Prefspur_stim.RESET_RELEASE_NS={RESET_RELEASE * 1e9:.3f}", str(ROOT / "tb" / "refspur_stim.sv")]
    result = subprocess.run(command, cwd=corner.folder, capture_output=True, text=True)
    if result.returncode:
        raise RunError(f"iverilog failed: {(result.stdout + result.stderr).strip()[:2000]}")


AGGRESSOR_WAVES = ["tank_p", "tank_n", "kick_p", "kick_n", "vdda", "vss", "vddd", "vddq", "fb", "clk_ref", "dly_p",
                   "dly_n"]


def tank_stand_in(frequency, common_mode, amplitude):
    """Both tank nodes as sine sources at the DCO's own frequency, swing and common mode, through 100 ohm."""
    return (f"* tank stand-in\n"
            f"vtank_p tank_p_src 0 sin({common_mode:.4f} {amplitude:.4f} {frequency:.6e} 0 0 0)\n"
            f"vtank_n tank_n_src 0 sin({common_mode:.4f} {amplitude:.4f} {frequency:.6e} 0 0 180)\n"
            "rtank_p tank_p_src tank_p 100\nrtank_n tank_n_src tank_n 100\n")


def aggressor_deck(corner, tank, frequency, running=None):
    """running is (coarse, fine word) for the DCO itself, or None for the stand-in given by tank."""
    vdd = corner.vdd
    deck = [deck_head(corner, "refspur: divider, DTC, detector and reference buffer on their pins"), supplies()]
    if running:
        deck.append(oscillator(*running, vdd))
    else:
        deck.append(tank_stand_in(frequency, *tank))
        deck.append("ven en_in 0 {vdd}\n" + logic_driver("en", "en_in", "en") + "xbias en vbn vbp vdda vss bias\n")

    deck.append("* divide-by-2 fed from the tank through current probes, lanes loaded as the plan gives\n"
                "vkick_p tank_p div_p 0\nvkick_n tank_n div_n 0\n"
                "xdiv div_p div_n i_p i_n q_p q_n vbn vdda vss div2_cml\n"
                "xbuf_i i_p i_n clk_i_p clk_i_n vbn vdda vss cml_buffer\n"
                "xbuf_q q_p q_n clk_q_p clk_q_n vbn vdda vss cml_buffer\n")
    for lane in ("clk_i_p", "clk_i_n", "clk_q_p", "clk_q_n"):
        deck.append(f"c{lane} {lane} vss 200f\n")

    deck.append("* converters, counter and selector on vddd\n"
                "xconv0 i_p i_n ph0 vbn vddd vss cml_to_cmos\nxconv1 q_p q_n ph1 vbn vddd vss cml_to_cmos\n"
                "xconv2 i_n i_p ph2 vbn vddd vss cml_to_cmos\nxconv3 q_n q_p ph3 vbn vddd vss cml_to_cmos\n"
                "xcount ph0 modulus div_rstn tc mid vddd vss mmd_tspc\n"
                "xselect ph0 ph1 ph2 ph3 tc mid ptr0 ptr1 div_rstn fb vddd vss phase_select\n")

    codes = " ".join(f"k{bit}" for bit in range(CODE_BITS))
    deck.append("* reference buffer, DTC and detector on vddq\n"
                f"vref ref_src 0 {reference_wave(REFERENCE_RISE, REF_PERIOD, 1.8, 150e-12)}\nrref ref_src ref_in 50\n"
                "xref ref_in clk_ref vddq vss ref_buffer\n"
                f"xdtc fb {codes} dly_p dly_n vddq vss dtc\n"
                "xbbpd clk_ref dly_p dly_n early late vddq vss bbpd\n")

    deck.append("* logic stand-in: the fb-domain control in Icarus, its outputs through kit buffers on vddl\n")
    deck.append(f".model to_logic adc_bridge(in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1p fall_delay=1p)\n")
    deck.append(f".model to_analog dac_bridge(out_low=0 out_high={vdd:.4f} out_undef=0 t_rise=50p t_fall=50p)\n")
    deck.append('.model control d_cosim(simulation="ivlng" sim_args=["refspur_stim.vvp"] delay=1p)\n')
    deck.append("abridge_in [fb] [fb_d] to_logic\n")
    outputs = [f"k{bit}" for bit in reversed(range(CODE_BITS))] + ["ptr1", "ptr0", "modulus", "div_rstn"]
    deck.append(f"astim [fb_d] [{' '.join(name + '_d' for name in outputs)}] control\n")
    deck.append(f"abridge_out [{' '.join(name + '_d' for name in outputs)}] "
                f"[{' '.join(name + '_s' for name in outputs)}] to_analog\n")
    for name in outputs:
        deck.append(logic_driver(name, f"{name}_s", name))
    for net in ("clk_ref", "fb", "early", "late"):
        deck.append(logic_driver(f"load_{net}", net, f"{net}_load"))

    kick = "v(tank_p)=0.9 v(tank_n)=0.6 " if running else ""
    deck.append(f".ic {kick}v(i_p)=1.3 v(i_n)=1.8 v(q_p)=1.3 v(q_n)=1.8\n")
    step = step_for(frequency, AGGRESSOR_POINTS_PER_CYCLE)
    stop = WINDOW_START + WINDOW_PERIODS * REF_PERIOD + 0.2e-9
    probes = ("v(tank_p) v(tank_n) i(vkick_p) i(vkick_n) v(vdda) v(vss) v(vddd) v(vddq) v(fb) v(clk_ref) "
              "v(dly_p) v(dly_n)")
    deck.append("\n".join([".control", f"tran {step / 10:.4e} {stop:.4e} 0 {step:.4e}",
                           f"wrdata refspur_waves.data {probes}", "rusage", ".endc", ".end", ""]))
    return "".join(deck)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--running-tank", action="store_true",
                        help="run the DCO itself beside the divider and read its FM from the tank as a cross-check")
    arguments = parser.parse_args()
    started = time.process_time()
    corner = corner_from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)
    children = 0.0

    # band, gain and pushing
    bands, cpu = band_frequencies(corner)
    children += cpu
    coarse = coarse_for(bands, F_TARGET)
    frequency, swing, cpu = pushing(corner, coarse)
    children += cpu
    nominal = frequency["nominal"]
    gain = (frequency["fine"] - nominal) / FINE_STEP
    push_vdda = (frequency["vdda"] - frequency["code"]) / SUPPLY_STEP
    push_code = (frequency["code"] - nominal) / SUPPLY_STEP
    push_vss = (frequency["vss"] - nominal) / SUPPLY_STEP
    print(f"note: coarse {coarse} at {nominal / 1e9:.4f} GHz, bands {bands[0] / 1e9:.4f} and {bands[1] / 1e9:.4f} GHz "
          f"at codes {BAND_CODES[0]} and {BAND_CODES[1]}; tank_p at {swing[0]:.3f} V +- {swing[1]:.3f} V")
    print(f"dco_gain_khz_per_lsb = {gain / 1e3:.3f}")
    print(f"push_vdda_mhz_per_v = {push_vdda / 1e6:.3f}")
    print(f"push_vss_mhz_per_v = {push_vss / 1e6:.3f}")
    print(f"push_code_mhz_per_v = {push_code / 1e6:.3f}")

    # divider, DTC, detector and reference buffer on their pins
    gain_codes = int(round(REF_PERIOD / DTC_LSB_NOMINAL))
    compile_stimulus(corner, gain_codes, int(round(PEDESTAL_TIME / DTC_LSB_NOMINAL)))
    running = None
    if arguments.running_tank:
        running = (coarse, int(np.clip(round(FINE_CENTER + (F_TARGET - nominal) / gain), 0, 511)))
    _, cpu = run_ngspice(corner, "refspur", aggressor_deck(corner, swing, F_TARGET, running))
    children += cpu
    print(f"aggressor_cpu_s = {cpu:.1f}")
    result = ripple_and_kick(corner.folder / "refspur_waves.data", running is not None)

    # quasi-static parts, summed as if in phase
    worst = None
    for n in range(HARMONICS):
        modulation = (n + 1) / REF_PERIOD
        ripple = {name: abs(values[n]) for name, values in result["ripple"].items()}
        parts = {"vdda": abs(push_vdda) * ripple["vdda"], "code": abs(push_code) * ripple["vdda"],
                 "vss": abs(push_vss) * ripple["vss"], "kick": result["kick_hz"][n]}
        level, total = spur_from_parts(list(parts.values()), modulation)
        text = (f"note: {n + 1} x f_ref: ripple " + ", ".join(f"{name} {value * 1e3:.3f} mV" for name, value in ripple.items())
                + f", kick {result['kick_farad'][n] * 1e18:.1f} aF; deviation "
                + ", ".join(f"{name} {value / 1e3:.2f} kHz" for name, value in parts.items())
                + f", sum {total / 1e3:.2f} kHz, spur {level:.2f} dBc")
        if "tank_hz" in result:
            tank_level = tone_dbc_from_fm(result["tank_hz"][n], modulation)
            text += f"; tank {result['tank_hz'][n] / 1e3:.2f} kHz, {tank_level:.2f} dBc"
            level = max(level, tank_level)
        print(text)
        if n == 0:
            for name, value in parts.items():
                print(f"dev_{name}_khz = {value / 1e3:.3f}")
            print(f"dev_khz = {total / 1e3:.3f}")
            if "tank_hz" in result:
                print(f"dev_tank_khz = {result['tank_hz'][0] / 1e3:.3f}")
        if worst is None or level > worst[0]:
            worst = (level, n + 1)
    print(f"note: DTC edges reach the detector {result['alignment_s'] * 1e9:+.3f} ns from clk_ref on average")
    print(f"note: worst reference spur at {worst[1]} x f_ref")
    print(f"spur_dbc = {worst[0]:.2f}")
    print(f"cpu_s = {time.process_time() - started + children:.1f}")
    return 0


def ripple_and_kick(path, running):
    """Supply ripple phasors, the divider's load modulation and, with a running tank, the tank's own FM."""
    waves = read_wrdata(path, AGGRESSOR_WAVES)
    time_axis = waves["tank_p"][0]
    tank_p, tank_n = waves["tank_p"][1], waves["tank_n"][1]
    differential = tank_p - tank_n
    stop = WINDOW_START + WINDOW_PERIODS * REF_PERIOD
    result = {"ripple": {name: harmonic_phasors(time_axis, waves[name][1], WINDOW_START, WINDOW_PERIODS, REF_PERIOD,
                                                HARMONICS) for name in ("vdda", "vss", "vddd", "vddq")}}

    # The load's change on each side, as a change of tank capacitance, moves the frequency by
    # -f (dC_p + dC_n) / (4 C_side), with C_side from the coil and the frequency.
    rises = crossings(time_axis, differential, 0.0, True)
    rises = rises[(rises >= WINDOW_START) & (rises <= stop)]
    if rises.size < 10:
        raise RunError(f"only {rises.size} tank cycles in the window")
    carrier = (rises.size - 1) / (rises[-1] - rises[0])
    side_capacitance = 2 / ((2 * np.pi * carrier) ** 2 * COIL_HENRY)
    kick = 0
    for side, voltage in (("kick_p", tank_p), ("kick_n", tank_n)):
        middles, load = cycle_capacitance(time_axis, voltage, waves[side][1], rises)
        kick = kick + fitted_harmonics(middles, load, REF_PERIOD, HARMONICS)
    result["kick_farad"] = np.abs(kick)
    result["kick_hz"] = carrier / (4 * side_capacitance) * np.abs(kick)

    # DTC output against clk_ref at the detector, which is zero in lock
    references = crossings(*waves["clk_ref"], 0.5 * np.max(waves["clk_ref"][1]))
    references = references[(references >= WINDOW_START) & (references <= stop)]
    outputs = crossings(waves["dly_p"][0], waves["dly_p"][1] - waves["dly_n"][1], 0.0, True)
    if references.size == 0 or outputs.size == 0:
        raise RunError("no reference or DTC edge in the window")
    result["alignment_s"] = float(np.mean([outputs[np.argmin(np.abs(outputs - edge))] - edge for edge in references]))

    if running:
        edges = tank_crossings(time_axis, differential, carrier, WINDOW_START, stop)
        result["tank_hz"], _ = crossing_deviation(edges, REF_PERIOD, HARMONICS)
    return result


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, WaveError) as failure:
        print(f"refspur: {failure}")
        sys.exit(1)
