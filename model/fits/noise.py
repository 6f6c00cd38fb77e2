"""Noise estimates for the jitter model, from .noise and simulated sensitivities (never a transient)."""

from dataclasses import dataclass, field

import numpy as np

from .. import ngspice
from .common import (BOLTZMANN, RunError, grounds, ip_buffer, logic_buffer, packaged_supply,
                     read_noise_table)
from .dco import FINE_WORD, deck_start, oscillator

COIL_HENRY = 1e-9
COIL_SERIES_OHM = 1.885
KICKS = 20
KICK_SPACING = 5               # tank cycles from one kick to the next
KICK_CHARGE = 80e-15
KICK_WIDTH = 4e-12
ISF_SETTLE = 2.5e-9
ISF_POINTS_PER_CYCLE = 64
WINDOW_SKIP = 2                # cycles after a kick left out while the amplitude recovers
CYCLE_POINTS = 8
TEMPERATURE_K = 300.0
FLICKER_AT = 10e3
WHITE_AT = 10e6


@dataclass
class DcoIsf:
    frequency_hz: float
    amplitude_v: float
    q_max_c: float
    phases: np.ndarray = field(repr=False)        # kick phase in cycles, 0 at the rising zero crossing
    gamma: np.ndarray = field(repr=False)
    gamma_rms: float
    gamma_dc: float
    cycle_points: np.ndarray = field(repr=False)  # (phase, v(tank_p), v(tank_n)) over one steady cycle
    cpu_s: float


@dataclass
class DcoNoise:
    white_fm_hz2_per_hz: float        # one-sided frequency noise, flat part
    flicker_fm_hz2: float             # frequency noise is flicker_fm_hz2 / f below the corner
    l_1mhz_dbc: float
    l_100khz_dbc: float
    flicker_corner_hz: float
    coil_share: float                 # part of the white term from the coil's loss
    gamma_rms: float
    gamma_dc: float
    cpu_s: float

    def phase_noise_dbc(self, offset_hz):
        offset_hz = np.asarray(offset_hz, float)
        return 10 * np.log10(self.frequency_noise(offset_hz) / (2 * offset_hz**2))

    def frequency_noise(self, offset_hz):
        offset_hz = np.asarray(offset_hz, float)
        return self.white_fm_hz2_per_hz + self.flicker_fm_hz2 / offset_hz


@dataclass
class TailNoise:
    frequencies_hz: np.ndarray = field(repr=False)
    current_a2_per_hz: np.ndarray = field(repr=False)     # tail current noise, one-sided
    bias_v2_per_hz: np.ndarray = field(repr=False)        # bias output vbp
    df_di_hz_per_a: float
    current_10khz_a_rthz: float
    current_1mhz_a_rthz: float
    bias_10khz_v_rthz: float
    l_100khz_dbc: float
    l_1mhz_dbc: float
    cpu_s: float

    def frequency_noise(self, offset_hz):
        """One-sided frequency noise in Hz^2/Hz, interpolated in log-log over the .noise sweep."""
        spectrum = self.current_a2_per_hz * self.df_di_hz_per_a**2
        return np.exp(np.interp(np.log(offset_hz), np.log(self.frequencies_hz), np.log(spectrum)))


@dataclass
class TimingNoise:
    block: str
    sigma_s: float                    # rms jitter of one edge over the edge's bandwidth
    white_s2_per_hz: float            # that jitter sampled once a reference period, one-sided
    flicker_s2: float                 # time noise is flicker_s2 / f at low offsets
    slope_v_per_s: float
    input_noise_v_rthz: float         # at 10 MHz; the DTC gives its largest stage's own noise at that node
    band_hz: float

    def time_noise(self, offset_hz):
        return self.white_s2_per_hz + self.flicker_s2 / np.asarray(offset_hz, float)


@dataclass
class TimingNoiseFit:
    reference: TimingNoise
    dtc: TimingNoise
    detector: TimingNoise
    reference_sigma_s: float
    dtc_sigma_s: float
    detector_sigma_s: float
    cpu_s: float
    dtc_ramp_sigma_s: float = 0.0
    dtc_stage_sigmas_s: dict = field(default_factory=dict, repr=False)


def kick_wave(times, charge=KICK_CHARGE, width=KICK_WIDTH):
    peak = 2 * charge / width
    points = [(0.0, 0.0)]
    for time in times:
        points += [(time - width / 2, 0.0), (time, peak), (time + width / 2, 0.0)]
    return "pwl(" + " ".join(f"{time:.6e} {value:.6e}" for time, value in points) + ")"


def isf_from_crossings(rises, kick_times, period_guess):
    """Phase step at each kick from the rising crossings, fitted jointly with the period.

    Every crossing time is t0 + n T plus the sum of the steps of the kicks before it. Crossings within
    WINDOW_SKIP cycles after a kick are left out while the amplitude recovers.
    """
    rises = np.asarray(rises, float)
    kick_times = np.asarray(kick_times, float)
    gaps = np.diff(rises) / np.median(np.diff(rises))
    if np.any(np.abs(gaps - 1) > 0.2):
        raise RunError("isf: a tank cycle was lost or doubled between crossings")
    index = np.arange(len(rises))
    period_guess = float(np.median(np.diff(rises)))
    rows, values = [], []
    for number, rise in zip(index, rises):
        since = rise - kick_times[kick_times < rise]
        if len(since) and since.min() < WINDOW_SKIP * period_guess:
            continue
        row = np.zeros(2 + len(kick_times))
        row[0], row[1] = 1.0, number
        row[2:] = kick_times < rise
        rows.append(row)
        values.append(rise)
    matrix = np.array(rows)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise RunError("isf: too few crossings between kicks to fit every step")
    solution, *_ = np.linalg.lstsq(matrix, np.array(values), rcond=None)
    period, steps = solution[1], solution[2:]
    phases = []
    for kick in kick_times:
        before = rises[rises < kick]
        if len(before) == 0:
            raise RunError("isf: a kick comes before the first crossing")
        phases.append((kick - before[-1]) / period)
    return period, np.array(phases), steps


def fit_dco_isf(corner, coarse, fine=FINE_WORD):
    period = 1.0 / ngspice.F_TARGET
    offsets = (np.arange(KICKS) + 0.5) / KICKS
    kick_times = ISF_SETTLE + period * (KICK_SPACING * np.arange(KICKS) + offsets)
    stop = kick_times[-1] + KICK_SPACING * period
    step = period / ISF_POINTS_PER_CYCLE
    deck = [deck_start(corner, "DCO impulse sensitivity: small charge kicks across the cycle, one transient"),
            oscillator(corner, coarse, fine, divider=False),
            f"ikick tank_n tank_p {kick_wave(kick_times)}\n",
            "\n".join([".control", f"tran {step / 4:.4e} {stop:.5e} 0 {step:.4e}",
                       "let difference = v(tank_p) - v(tank_n)",
                       "wrdata isf.data difference v(tank_p) v(tank_n)", ".endc", ".end", ""])]
    _, cpu = ngspice.run_ngspice(corner, "isf", "".join(deck))
    time, (difference, tank_p, tank_n) = ngspice.read_waves(corner.folder / "isf.data", 3)
    keep = time > ISF_SETTLE - 3 * period
    rises = ngspice.crossings(time[keep], difference[keep], 0.0, True)
    period_fit, phases, steps = isf_from_crossings(rises, kick_times, period)

    # a cycle before the first kick gives the amplitude and the points held in the noise runs
    start = rises[rises < kick_times[0]][-2]
    inside = (time >= start) & (time <= start + period_fit)
    amplitude = 0.5 * (np.max(difference[inside]) - np.min(difference[inside]))
    frequency = 1.0 / period_fit
    q_max = amplitude / ((2 * np.pi * frequency) ** 2 * COIL_HENRY)
    gamma = -2 * np.pi * steps / period_fit * q_max / KICK_CHARGE
    order = np.argsort(phases)
    cycle_phase = (np.arange(CYCLE_POINTS) + 0.5) / CYCLE_POINTS
    when = start + cycle_phase * period_fit
    cycle = np.column_stack([cycle_phase, np.interp(when, time, tank_p), np.interp(when, time, tank_n)])
    return DcoIsf(frequency_hz=frequency, amplitude_v=amplitude, q_max_c=q_max, phases=phases[order],
                  gamma=gamma[order], gamma_rms=float(np.sqrt(np.mean(gamma**2))), gamma_dc=float(np.mean(gamma)),
                  cycle_points=cycle, cpu_s=cpu)


def held_noise_deck(corner, coarse, fine, points, output, stop_hz=20e9):
    """Noise runs with the tank held by sources at each point; the output is the differential current."""
    # ngspice has no .noise with KLU, so the noise decks keep Sparse 1.3
    deck = [deck_start(corner, "DCO device noise with the tank held at points of the cycle", klu=False),
            oscillator(corner, coarse, fine, hold_tank=True),
            f"vhold_p tank_p 0 dc {points[0][1]:.5f} ac 1\nvhold_n tank_n 0 dc {points[0][2]:.5f}\n",
            "hsense_p sense_p 0 vhold_p 1\nhsense_n sense_n 0 vhold_n 1\n",
            "ediff diff 0 sense_p sense_n 0.5\nrdiff diff 0 1meg\n",
            "hcore core 0 vmeter 1\nrcore core 0 1meg\n"]
    control = [".control"]
    for number, (_, tank_p, tank_n) in enumerate(points):
        control += [f"alter vhold_p dc = {tank_p:.5f}", f"alter vhold_n dc = {tank_n:.5f}",
                    f"noise v({output}) vhold_p dec 10 1k {stop_hz:.3g}", "setplot noise1",
                    f"wrdata noise_{output}_{number}.data onoise_spectrum", "setplot const", "destroy all"]
    control += [".endc", ".end", ""]
    deck.append("\n".join(control))
    return "".join(deck)


def spectrum_at(frequency, spectrum, where):
    return float(np.exp(np.interp(np.log(where), np.log(frequency), np.log(spectrum))))


def fit_dco_noise(corner, isf, coarse, fine=FINE_WORD):
    """White and flicker FM of the DCO, combining the ISF with the device noise at points of the cycle."""
    points = isf.cycle_points
    _, cpu = ngspice.run_ngspice(corner, "dco_noise", held_noise_deck(corner, coarse, fine, points, "diff"))
    gamma = np.interp(points[:, 0], isf.phases, isf.gamma, period=1.0)
    white, flicker_root = [], []
    for number in range(len(points)):
        frequency, (density,) = read_noise_table(corner.folder / f"noise_diff_{number}.data")
        power = density**2
        floor = spectrum_at(frequency, power, isf.frequency_hz)
        low = spectrum_at(frequency, power, FLICKER_AT)
        white.append(floor)
        flicker_root.append(np.sqrt(max(low - spectrum_at(frequency, power, WHITE_AT), 0.0) * FLICKER_AT))
    white, flicker_root = np.array(white), np.array(flicker_root)

    # the coil's series loss as a parallel conductance across the tank
    omega = 2 * np.pi * isf.frequency_hz
    coil_parallel = (omega * COIL_HENRY) ** 2 / COIL_SERIES_OHM
    coil = 4 * BOLTZMANN * TEMPERATURE_K / coil_parallel
    devices = float(np.mean(gamma**2 * white))
    scale = 1.0 / (4 * np.pi**2 * isf.q_max_c**2)
    white_fm = (devices + isf.gamma_rms**2 * coil) * scale
    flicker_fm = float(np.mean(gamma * flicker_root)) ** 2 * scale
    noise = DcoNoise(white_fm_hz2_per_hz=white_fm, flicker_fm_hz2=flicker_fm, l_1mhz_dbc=0.0, l_100khz_dbc=0.0,
                     flicker_corner_hz=flicker_fm / white_fm, coil_share=isf.gamma_rms**2 * coil * scale / white_fm,
                     gamma_rms=isf.gamma_rms, gamma_dc=isf.gamma_dc, cpu_s=cpu)
    noise.l_1mhz_dbc = float(noise.phase_noise_dbc(1e6))
    noise.l_100khz_dbc = float(noise.phase_noise_dbc(1e5))
    return noise


def fit_tail_noise(corner, pushing, isf, coarse, fine=FINE_WORD):
    """Tail current and bias noise with the tank held balanced, turned into frequency noise by df/dI."""
    middle = np.mean(isf.cycle_points[:, 1:])
    points = [(0.0, middle, middle)]
    deck = held_noise_deck(corner, coarse, fine, points, "core")
    deck = deck.replace("wrdata noise_core_0.data onoise_spectrum",
                        "wrdata noise_core_0.data onoise_spectrum\nsetplot const\ndestroy all\n"
                        "noise v(vbp) vhold_p dec 10 1k 20g\nsetplot noise1\n"
                        "wrdata noise_vbp.data onoise_spectrum")
    _, cpu = ngspice.run_ngspice(corner, "tail_noise", deck)
    frequency, (current,) = read_noise_table(corner.folder / "noise_core_0.data")
    bias_frequency, (bias,) = read_noise_table(corner.folder / "noise_vbp.data")
    current2 = current**2
    fit = TailNoise(frequencies_hz=frequency, current_a2_per_hz=current2, bias_v2_per_hz=np.interp(frequency, bias_frequency, bias**2),
                    df_di_hz_per_a=pushing.df_di_hz_per_a,
                    current_10khz_a_rthz=np.sqrt(spectrum_at(frequency, current2, 1e4)),
                    current_1mhz_a_rthz=np.sqrt(spectrum_at(frequency, current2, 1e6)),
                    bias_10khz_v_rthz=np.sqrt(spectrum_at(bias_frequency, bias**2, 1e4)),
                    l_100khz_dbc=0.0, l_1mhz_dbc=0.0, cpu_s=cpu)
    fit.l_100khz_dbc = float(10 * np.log10(fit.frequency_noise(1e5) / (2 * 1e5**2)))
    fit.l_1mhz_dbc = float(10 * np.log10(fit.frequency_noise(1e6) / (2 * 1e6**2)))
    return fit


TIMING_CODE = 517
SERVO_GAIN = 0.01
SLOPE_STOP = 3.2e-9  # the drawn DTC at ss_125C_1v71 reaches mid-rail near 2 ns after its input
EDGE_AT = 0.3e-9
DTC_NODES = ("a", "b1", "b2", "g", "x", "y", "z1")   # inside the DTC, in order along the timed edge
RAMP_NODE = "x"
RAMP_POINTS_PER_DECADE = 1000


def subckt_fets(corner, name):
    """Transistors of a subcircuit in the corner's netlist, as (instance, drain, source, model)."""
    text = corner.netlist.read_text(errors="replace").replace("\n+", " ")
    fets, inside = [], False
    for line in text.splitlines():
        tokens = line.lower().split()
        if not tokens:
            continue
        if tokens[0] == ".subckt":
            inside = len(tokens) > 1 and tokens[1] == name
        elif tokens[0] == ".ends" and inside:
            break
        elif inside and tokens[0].startswith("x") and len(tokens) > 5 and "fet" in tokens[5]:
            fets.append((tokens[0], tokens[1], tokens[3], tokens[5]))
    if not fets:
        raise RunError(f"timing noise: no transistors of {name} in {corner.netlist}")
    return fets


def own_noise(fets, instance, node=None):
    """ngspice expression for the noise power of the transistors whose drain or source is node, or of all."""
    terms = [f"onoise.m.{instance}.{device}.m{model}^2" for device, drain, source, model in fets
             if node is None or node in (drain, source)]
    if not terms:
        raise RunError(f"timing noise: no transistor drives {node} in {instance}")
    return " + ".join(terms)


def code_levels():
    """TIMING_CODE as static levels through 1 kohm, about a buf_2 output on a held line.

    Ten kit buffers here cost about a quarter of the timing decks' CPU and gave the same figures to 0.1 %.
    """
    return "".join(f"vk{bit} k{bit}_src 0 {'{vdd}' if TIMING_CODE >> bit & 1 else '0'}\nrk{bit} k{bit}_src k{bit} 1k\n"
                   for bit in range(ngspice.CODE_BITS))


def noise_run(output, source, own, name, extra=""):
    """Control lines of one .noise run that writes the named expression and any extra spectra."""
    return [f"noise {output} {source} dec 10 1k 50g 1", "setplot noise1", f"let own = sqrt({own})",
            f"wrdata {name} own {extra}".rstrip(), "setplot const", "destroy all"]


def timing_decks(corner):
    """Three decks: the edges for the slopes, the DTC held at its switching point, and the other held blocks.

    Each block is held at its switching point by a slow servo (a behavioural source through a farad-sized
    capacitor), which only sets the operating point. At the frequencies of the noise run the capacitor shorts
    it, so the block sees just the input source.
    """
    vdd = corner.vdd
    half = vdd / 2
    codes = " ".join(f"k{bit}" for bit in range(ngspice.CODE_BITS))
    fets = subckt_fets(corner, "dtc")

    def edge_blocks(wave):
        return [f"vref ref_src 0 {wave}\nrref ref_src ref_in 50\nxref ref_in clk_ref vddq vss ref_buffer\n",
                f"vfb fb_src 0 {wave}\n", logic_buffer("fb_a", "fb_src", "fb_mid"), logic_buffer("fb_b", "fb_mid", "fb"),
                f"xdtc fb {codes} dly_p dly_n vddq vss dtc\nxbbpd clk_ref dly_p dly_n early late vddq vss bbpd\n"]

    # edges as in the loop, for the slopes
    inside = " ".join(f"v(xdtc.{node})" for node in DTC_NODES)
    edges = [ngspice.deck_head(corner, "timing noise: edges of the reference buffer, DTC and detector", klu=False),
             grounds(), packaged_supply("vddq"), code_levels(),
             *edge_blocks(f"pwl(0 0 {EDGE_AT:.3e} 0 {EDGE_AT + 150e-12:.4e} {vdd})"),
             "\n".join([".control", f"tran 0.5p {SLOPE_STOP:.3e} 0 2p", "let dly = v(dly_p) - v(dly_n)",
                        "wrdata timing_edges.data v(xref.sq_out) v(fb) dly",
                        f"wrdata timing_dtc_nodes.data {inside} v(dly_p)", ".endc", ".end", ""])]

    # DTC held where its output crosses mid-rail, so every stage sits at its switching point at once. Each
    # stage's own transistors are read at its own node. The noise that reaches a node from earlier stages is
    # amplified by the held chain far beyond anything a moving edge sees, so it is left out.
    # The held chain gets a supply and ground without the package. Its gain from input to output is near a
    # million, so a shared supply or ground impedance closes a loop that a moving edge never has and carries
    # the chain's noise into the other held blocks. Its operating point takes gmin stepping, so it gets a
    # deck of its own, and the other held blocks' runs do not pay for it.
    held_dtc = [ngspice.deck_head(corner, "timing noise: DTC held at its switching point", klu=False),
                grounds(), code_levels(),
                f"bservo_dtc servo_dtc 0 v = {half:.4f} - (v(dtcn_p) - {half:.4f})\n",
                "rservo_dtc servo_dtc hold_dtc 1\ncservo_dtc hold_dtc 0 1e6\n",
                "vdtcn dtcn_in hold_dtc dc 0 ac 1\nvsup_vddn vddn 0 {vdd}\n",
                f"xdtcn dtcn_in {codes} dtcn_p dtcn_n vddn 0 dtc\n",
                "xbbpdn_load 0 dtcn_p dtcn_n early_n late_n vddn 0 bbpd\n"]
    control = [".control"]
    for node in DTC_NODES + ("out_p",):
        if node != RAMP_NODE:
            probe = "v(dtcn_p)" if node == "out_p" else f"v(xdtcn.{node})"
            control += noise_run(probe, "vdtcn", own_noise(fets, "xdtcn", node), f"timing_dtc_{node}.data",
                                 extra="inoise_spectrum")
    held_dtc.append("\n".join(control + [".endc", ".end", ""]))

    # reference buffer, self-biased at its input; only its first stage sits at its switching point, and the
    # later stages see far faster edges. Only its own transistors are counted, because the other held blocks
    # reach its output through the shared supply and ground.
    # The edge blocks stay here at rest. Their capacitance on vddq and vss sets where the package resonates,
    # and without them the reference buffer's jitter at ff_n40C_1v89 fell by 17 %.
    held = [ngspice.deck_head(corner, "timing noise: reference buffer, DTC ramp and detector at their switching "
                                      "points", klu=False),
            grounds(), packaged_supply("vddq"), code_levels(), *edge_blocks("0"),
            f"vrefn refn_src 0 dc {half:.4f} ac 1\nrrefn refn_src refn_in 50\n",
            "xrefn refn_in clkn vddq vss ref_buffer\n", logic_buffer("clkn_load", "clkn", "clkn_out")]

    # DTC ramp with its driver fully on, as during the timed edge, and the ramp node held where the
    # restoring stage switches (input equal to output). The driver's noise flows into the holding source.
    # Its steady 2 to 3 mA has a supply pin of its own, so it leaves the other held blocks where they were.
    held += [packaged_supply("vddr"), "vdtcr dtcr_src 0 {vdd}\n", logic_buffer("dtcr_drv", "dtcr_src", "dtcr_in"),
             f"xdtcr dtcr_in {codes} dtcr_p dtcr_n vddr vss dtc\n",
             "xbbpdr_load vss dtcr_p dtcr_n early_r late_r vddr vss bbpd\n",
             "bservo_ramp servo_ramp 0 v = v(xdtcr.y)\n",
             "rservo_ramp servo_ramp hold_ramp 1\ncservo_ramp hold_ramp 0 1e6\n",
             f"vramp xdtcr.{RAMP_NODE} hold_ramp dc 0 ac 1\nhramp ramp_sense 0 vramp 1\nrramp ramp_sense 0 1meg\n"]

    # detector with its clock high, inputs held where the decision balances
    held += ["vclk_high clk_high_src 0 {vdd}\n" + ip_buffer("clk_high_drv", "clk_high_src", "clk_high", "vddq"),
             f"vcm det_n 0 dc {half:.4f}\n",
             f"bservo_det servo_det 0 v = {SERVO_GAIN} * (v(xdetn.set_b) - v(xdetn.rst_b))\n",
             "rservo_det servo_det hold_det 1\ncservo_det hold_det 0 1e6\n",
             "eservo det_mid det_n hold_det 0 1\nvdet det_p det_mid dc 0 ac 1\n",
             "xdetn clk_high det_p det_n early_d late_d vddq vss bbpd\n"]
    control = [".control"]
    control += noise_run("v(xrefn.sq_out)", "vrefn", own_noise(subckt_fets(corner, "ref_buffer"), "xrefn"),
                         "timing_reference.data")
    control += noise_run("v(ramp_sense)", "vramp", own_noise(fets, "xdtcr", RAMP_NODE), "timing_dtc_ramp.data")
    control += ["noise v(xdetn.set_b, xdetn.rst_b) vdet dec 10 1k 50g", "setplot noise1",
                "wrdata timing_detector.data inoise_spectrum", "setplot const", "destroy all",
                "op", "print v(refn_in) v(xrefn.sq_out) v(xdetn.set_b) v(xdetn.rst_b) v(det_p)-v(det_n)",
                "print v(xdtcr.x) v(xdtcr.y) i(vramp)", "let ramp_current = i(vramp)",
                "wrdata timing_dtc_ramp_current.data ramp_current", ".endc", ".end", ""]
    held.append("\n".join(control))
    return {"timing_edges": "".join(edges), "timing_dtc": "".join(held_dtc), "timing_held": "".join(held)}


def edge_slope(time, value, level, rising=True):
    """Slope in V/s where the waveform first crosses level, from the points either side."""
    value = np.asarray(value, float)
    beyond = np.nonzero(value > level if rising else value < level)[0]
    if len(beyond) == 0 or beyond[0] == 0:
        raise RunError("timing noise: an edge never crossed its switching level")
    index = beyond[0]
    return float((value[index] - value[index - 1]) / (time[index] - time[index - 1]))


def steepest(time, value):
    slopes = np.diff(value) / np.diff(time)
    if not np.all(np.isfinite(slopes)) or np.max(np.abs(slopes)) == 0:
        raise RunError("timing noise: a node never moved")
    return float(slopes[np.argmax(np.abs(slopes))])


def timing_noise(block, frequency, density, slope, band=None, low=FLICKER_AT):
    """Jitter of one edge: the noise at the switching point divided by the slope there.

    Output noise is integrated over the whole sweep, where the node's own bandwidth limits it. Input-referred
    noise keeps rising once the gain rolls off, so it is integrated only up to the input edge's bandwidth.
    """
    power = density**2
    top = frequency[-1] if band is None else band
    inside = (frequency >= low) & (frequency <= top)
    if np.count_nonzero(inside) < 3 or top > frequency[-1]:
        raise RunError(f"timing noise: {block}: the noise sweep does not reach {top:.3g} Hz")
    sigma = np.sqrt(np.trapezoid(power[inside], frequency[inside])) / abs(slope)
    white = spectrum_at(frequency, power, WHITE_AT)
    flicker = max(spectrum_at(frequency, power, FLICKER_AT) - white, 0.0) * FLICKER_AT / slope**2
    return TimingNoise(block=block, sigma_s=float(sigma), white_s2_per_hz=float(2 * sigma**2 * ngspice.REF_PERIOD),
                       flicker_s2=float(flicker), slope_v_per_s=float(slope), input_noise_v_rthz=float(np.sqrt(white)),
                       band_hz=float(top))


def edge_crossing(time, value, level):
    """Time and slope of the first crossing of level, in whichever direction the node starts out."""
    value = np.asarray(value, float)
    beyond = np.nonzero(value > level if value[0] < level else value < level)[0]
    if len(beyond) == 0 or beyond[0] == 0:
        raise RunError("timing noise: an edge never crossed its switching level")
    index = beyond[0]
    slope = (value[index] - value[index - 1]) / (time[index] - time[index - 1])
    return float(time[index - 1] + (level - value[index - 1]) / slope), float(slope)


def gathering_floor(duration):
    """Lowest frequency that a node gathers while its edge passes, for an edge of the given duration.

    White current S on a capacitor C for a time T leaves S T / (2 C^2), which is what its 1 / f^2 spectrum
    holds above 1 / (2 pi^2 T). Slower noise moves the edge from one cycle to the next and is flicker.
    """
    return 1.0 / (2 * np.pi**2 * duration)


def ramp_timing_noise(frequency, density, current, duration):
    """Jitter of a ramp from its driver's current noise, summed over the ramp, over the driving current.

    Summing over a window of length T weights the noise at f by (sin(pi f T) / (pi f))^2, so white noise S
    gives a charge of sqrt(S T / 2). The sweep is resampled finely enough to follow that weight.
    """
    density = np.asarray(density, float)
    if not (np.isfinite(current) and current != 0 and duration > 0 and np.all(density > 0)):
        raise RunError("timing noise: the ramp needs a current, a duration and a positive noise density")
    low = gathering_floor(duration)
    fine = np.logspace(np.log10(low), np.log10(frequency[-1]),
                       int(RAMP_POINTS_PER_DECADE * np.log10(frequency[-1] / low)))
    power = np.exp(np.interp(np.log(fine), np.log(frequency), np.log(density**2)))
    weight = (np.sin(np.pi * fine * duration) / (np.pi * fine)) ** 2
    sigma = np.sqrt(np.trapezoid(power * weight, fine)) / abs(current)
    white = spectrum_at(frequency, density**2, WHITE_AT)
    flicker = max(spectrum_at(frequency, density**2, FLICKER_AT) - white, 0.0) * FLICKER_AT * (duration / current)**2
    return float(sigma), float(flicker)


def dtc_timing_noise(folder, vdd, input_slope):
    """Each stage's own noise over the slope of its own node, and the ramp's driver noise, in quadrature.

    Flicker is taken from the chain's noise referred to the DTC input, as the first stages set it.
    """
    time, waves = ngspice.read_waves(folder / "timing_dtc_nodes.data", len(DTC_NODES) + 1)
    edges = {node: edge_crossing(time, wave, vdd / 2) for node, wave in zip(DTC_NODES + ("out_p",), waves)}
    stages = {}
    for node in DTC_NODES + ("out_p",):
        if node != RAMP_NODE:
            frequency, (density, _) = read_noise_table(folder / f"timing_dtc_{node}.data", 3)
            slope = edges[node][1]
            stages[node] = timing_noise(f"dtc {node}", frequency, density, slope, low=gathering_floor(vdd / abs(slope)))
    frequency, (_, referred) = read_noise_table(folder / "timing_dtc_out_p.data", 3)
    input_flicker = timing_noise("dtc input", frequency, referred, input_slope).flicker_s2

    try:
        current = float(np.loadtxt(folder / "timing_dtc_ramp_current.data", ndmin=2)[0, 1])
    except (OSError, ValueError, IndexError) as error:
        raise RunError(f"timing noise: no ramp current ({error})") from None
    frequency, (density,) = read_noise_table(folder / "timing_dtc_ramp.data")
    ramp_sigma, ramp_flicker = ramp_timing_noise(frequency, density, current, edges["y"][0] - edges["g"][0])

    sigma = np.sqrt(sum(stage.sigma_s**2 for stage in stages.values()) + ramp_sigma**2)
    largest = max(stages.values(), key=lambda stage: stage.sigma_s)
    fit = TimingNoise(block="dtc", sigma_s=float(sigma), white_s2_per_hz=float(2 * sigma**2 * ngspice.REF_PERIOD),
                      flicker_s2=float(input_flicker + ramp_flicker), slope_v_per_s=largest.slope_v_per_s,
                      input_noise_v_rthz=largest.input_noise_v_rthz, band_hz=largest.band_hz)
    return fit, ramp_sigma, {node: stage.sigma_s for node, stage in stages.items()}


def fit_timing_noise(corner):
    vdd = corner.vdd
    cpu = 0.0
    for name, deck in timing_decks(corner).items():
        cpu += ngspice.run_ngspice(corner, name, deck)[1]
    time, (first_stage, feedback, dly) = ngspice.read_waves(corner.folder / "timing_edges.data", 3)
    # The first stage idles at its own switching point, so its steepest slope stands for the slope there.
    slopes = {"reference": steepest(time, first_stage), "dtc": edge_slope(time, feedback, vdd / 2),
              "detector": edge_slope(time, dly, 0.0)}
    bands = {"reference": None, "detector": 0.35 / (0.8 * 2 * vdd / abs(slopes["detector"]))}
    fits = {}
    for block in ("reference", "detector"):
        frequency, (density,) = read_noise_table(corner.folder / f"timing_{block}.data")
        fits[block] = timing_noise(block, frequency, density, slopes[block], bands[block])
    fits["dtc"], ramp_sigma, stage_sigmas = dtc_timing_noise(corner.folder, vdd, slopes["dtc"])
    return TimingNoiseFit(reference=fits["reference"], dtc=fits["dtc"], detector=fits["detector"],
                          reference_sigma_s=fits["reference"].sigma_s, dtc_sigma_s=fits["dtc"].sigma_s,
                          detector_sigma_s=fits["detector"].sigma_s, cpu_s=cpu, dtc_ramp_sigma_s=ramp_sigma,
                          dtc_stage_sigmas_s=stage_sigmas)
