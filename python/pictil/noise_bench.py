"""Noise bench: jitter and phase-noise estimates from block .noise runs, the VCO's impulse
sensitivity and the loop model fitted at the same corner."""

import dataclasses
import math

import numpy as np

from pictil import measure, model_blocks, model_fit, model_run, noise, vco_bench
from pictil.noise import NoiseError
from pictil.runner import FREF, TARGET_GHZ

REF_VPP = 0.8               # reference sine into 50 ohm, as the spur bench drives it
DIVIDE = 16                 # prescaler ratio from the ILFD output to the detector
POINTS = 24                 # points of the VCO cycle for its noise currents
KICKS_TANK = 24
KICKS_TAIL = 8
CHARGE = 5e-15              # one sensitivity kick, about 1 % of the tank's peak charge
SPACING = 6                 # VCO cycles between kicks
TMAX = 1.5e-12
START = 1e-9                # crossings after the start-up kick
PUSH_SETTLE = 10            # VCO cycles left out after the tail step
BANDWIDTH_TOLERANCE = 0.01  # the budget's loop against the model's AC deck


# LOOP

def loop_model(bench, fit, band, array, vctrl):
    """The model's loop at the lock point, checked against the model's own AC deck."""
    loop = noise.Loop(icp=model_fit.pump_current(fit, 3, vctrl), r1=fit.r1, c1=fit.c1,
                      c2=fit.c2, kvco=model_fit.gain(fit, band, vctrl),
                      ilfd_pole=model_fit.ilfd_pole(fit, array, TARGET_GHZ),
                      tdelay=fit.dn_delay + fit.prescaler_delay)
    width, margin = model_run.loop_gain(bench, fit, band, array, vctrl, tag="noise_phase_ac")
    if abs(loop.bandwidth() / 1e6 - width) > BANDWIDTH_TOLERANCE * width:
        raise NoiseError(f"the budget's loop crosses at {loop.bandwidth() / 1e6:.3f} MHz, "
                         f"the model's AC deck at {width:.3f} MHz")
    return loop, width, margin


# VCO

@dataclasses.dataclass
class KickRun:
    edges: np.ndarray           # rising crossings of the unkicked copy, s
    delays: np.ndarray          # kicked copy's crossing less the unkicked one's, s
    tank: np.ndarray            # centres of the tank kicks, s
    tail: np.ndarray            # centres of the tail kicks, s
    charge: float               # of one kick, drawn out of the node
    push_start: float           # start of the current step drawn out of the tail, s
    push: float                 # A
    data: np.ndarray            # time, both differential outputs, then the unkicked copy's
                                # outp, outn, tail and ILFD output


def kick_run(bench, band, vctrl, array, period):
    """The sensitivity transient, with each crossing of the kicked copy paired with the
    unkicked copy's."""
    params = {"case": 1, "band": band, "vctrl": f"{vctrl:.5f}", "array": array,
              "kick": vco_bench.kick_params(bench)["kick"], "charge": f"{CHARGE:.4g}",
              "kicks_tank": KICKS_TANK, "kicks_tail": KICKS_TAIL, "spacing": SPACING,
              "period": f"{period:.6e}", "tmax": f"{TMAX:.3g}"}
    need = ["kick_first_s", "kick_step_tank_s", "kick_step_tail_s", "kick_tail_first_s",
            "kick_charge_c", "push_start_s", "push_a"]
    clear(bench, ["noise_isf.txt"])
    found = bench.figures("noise_vco.sp", params, need, "noise_isf")
    data = bench.wave("noise_isf.txt")
    if data.shape[1] != 7:
        raise NoiseError("noise_isf.txt has the wrong number of columns")
    t = data[:, 0]
    edges = measure.crossings(t, data[:, 1], 0.0, "rise", start=START)
    kicked = measure.crossings(t, data[:, 2], 0.0, "rise", start=START / 2)
    delays = []
    for edge in edges:
        near = kicked[np.abs(kicked - edge) < period / 4]
        if near.size != 1:
            raise NoiseError(f"the kicked copy has no single crossing near {edge:.4g} s")
        delays.append(near[0] - edge)
    return KickRun(edges, np.asarray(delays),
                   found["kick_first_s"] + found["kick_step_tank_s"] * np.arange(KICKS_TANK),
                   found["kick_tail_first_s"] + found["kick_step_tail_s"] * np.arange(KICKS_TAIL),
                   found["kick_charge_c"], found["push_start_s"], found["push_a"], data)


def clear(bench, names):
    """Remove a run's result files from an earlier run in the same folder, so that a run that
    writes none fails."""
    for name in names:
        (bench.dir / name).unlink(missing_ok=True)


def pushing(ref_edges, delays, start, current, period):
    """Phase rate per unit of slow current into the tail (rad/C), from the straight line
    through the delays after a step of that current has settled."""
    after = (ref_edges > start + PUSH_SETTLE * period)
    if np.count_nonzero(after) < 10:
        raise NoiseError("fewer than ten crossings after the tail step settled")
    if not np.all(np.isfinite(delays[after])) or not math.isfinite(current) or current == 0:
        raise NoiseError("the tail step's delays or current are not finite and nonzero")
    slope = np.polyfit(ref_edges[after], delays[after], 1)[0]
    return -2 * math.pi / period * slope / current


def cycle(data, ref_edges):
    """Frequency, amplitudes and one cycle of the unkicked copy over its last cycles, where the
    ILFD too has settled: the differential and ILFD amplitudes, and outp, outn and tail at
    POINTS even phases from a rising crossing."""
    if ref_edges.size < 22:
        raise NoiseError("fewer than 22 cycles in the sensitivity run")
    last = ref_edges[-21:]
    frequency = 20 / (last[-1] - last[0])
    t = data[:, 0]
    window = (t >= last[0]) & (t <= last[-1])
    if not np.all(np.isfinite(data[window])):
        raise NoiseError("the sensitivity run's last cycles hold a non-finite value")
    amplitude = float(np.ptp(data[window, 1])) / 2
    ilfd = float(np.ptp(data[window, 6])) / 2
    start, stop = last[-2], last[-1]
    times = start + (stop - start) * np.arange(POINTS) / POINTS
    levels = {name: np.interp(times, t, data[:, column])
              for name, column in (("outp", 3), ("outn", 4), ("tail", 5))}
    return frequency, amplitude, ilfd, levels


def tank_admittance(bench, band, vctrl, array, frequency):
    params = {"case": 2, "band": band, "vctrl": f"{vctrl:.5f}", "array": array,
              "fosc": f"{frequency:.6e}"}
    found = bench.figures("noise_vco.sp", params, ["tank_g_s", "tank_c_f"], "noise_tank")
    return found["tank_g_s"], found["tank_c_f"]


def source_points(bench, band, vctrl, levels):
    """Noise currents into the tail at each point of the cycle, one .noise run a point."""
    lines = [f"compose {name}_levels values " + " ".join(f"{v:.6f}" for v in values)
             for name, values in levels.items()]
    template = (model_run.ROOT / "benches/noise_vco_src.sp").read_text()
    marker = "* outp_levels, outn_levels and tail_levels.\n"
    if marker not in template:
        raise NoiseError("noise_vco_src.sp has no place for the cycle points")
    text = template.replace(marker, marker + "\n".join(lines) + "\n")
    deck = bench.dir / "noise_vco_src_points.sp"
    deck.write_text(text)
    clear(bench, [f"noise_vco_src_{k}.raw" for k in range(POINTS)])
    found = bench.figures(str(deck), {"band": band, "vctrl": f"{vctrl:.5f}"}, ["points"],
                          "noise_vco_src")
    if int(found["points"]) != POINTS:
        raise NoiseError(f"{found['points']} cycle points run, {POINTS} asked")
    return [noise.read_noise(bench.dir / f"noise_vco_src_{k}.raw") for k in range(POINTS)]


def oscillator(bench, band, vctrl, array, period, at):
    """Free-running phase PSD of the VCO by source, the bias's share through the tail, and
    the sensitivity figures."""
    run = kick_run(bench, band, vctrl, array, period)
    frequency, amplitude, ilfd_amplitude, levels = cycle(run.data, run.edges)

    # The kicks draw charge out of the node, so the sensitivity per injected charge takes
    # the opposite sign.
    kicked = run.edges < run.push_start - 2e-12
    phases, values, ratio = noise.kick_shifts(run.edges[kicked], run.delays[kicked],
                                              np.concatenate([run.tank, run.tail]),
                                              -run.charge, frequency)
    tank = noise.sensitivity(phases[:KICKS_TANK], values[:KICKS_TANK])
    tail = noise.sensitivity(phases[KICKS_TANK:], values[KICKS_TANK:])
    grid = np.arange(POINTS) / POINTS
    h_p, h_n, h_t = tank.at(grid), tank.at(grid + 0.5), tail.at(grid)

    # The tail's mean sensitivity sets the upconversion of slow tail and bias noise, and is
    # a few percent of its swing over the cycle, within the error of eight kicks. The
    # step's phase ramp replaces it.
    push_rate = pushing(run.edges, run.delays, run.push_start, -run.push, 1 / frequency)
    h_t = h_t - np.mean(h_t) + push_rate

    conductance, capacitance = tank_admittance(bench, band, vctrl, array, frequency)
    spectra = source_points(bench, band, vctrl, levels)
    freq = spectra[0].freq

    def rows(*path, exclude=()):
        return np.array([spectrum.cell(*path, exclude=exclude) for spectrum in spectra])

    thermal = 4 * noise.BOLTZMANN * (bench.temp + 273.15) * conductance
    white = np.full((POINTS, freq.size), thermal)
    sources = [noise.Source("tank", h_p - h_n, freq, white),
               noise.Source("pair_p", h_p - h_t, freq, rows("xvco", "xcore_p")),
               noise.Source("pair_n", h_n - h_t, freq, rows("xvco", "xcore_n")),
               noise.Source("tail", h_t, freq,
                            rows("xvco", exclude=("xcore_p", "xcore_n")))]
    own = noise.oscillator_noise(sources, frequency, at)
    bias = noise.oscillator_noise([noise.Source("bias", h_t, freq, rows("xbias"))],
                                  frequency, at)["bias"]

    # Sensitivities normalised to the tank's peak charge: the differential one (its dc is
    # zero by the pair's symmetry), one side's alone and the tail's.
    charge = capacitance * amplitude
    shape = (h_p - h_n) * charge
    figures = {"vco_ghz": frequency / 1e9, "vco_amplitude_v": amplitude,
               "tank_q": 2 * math.pi * frequency * capacitance / conductance,
               "isf_rms": float(np.sqrt(np.mean(shape ** 2))),
               "isf_dc": float(np.mean(h_p) * charge),
               "isf_tail_dc": float(push_rate * charge), "isf_settle_ratio": ratio,
               "vco_push_mhz_per_ma": float(-push_rate / (2 * math.pi) * 1e-9),
               "ilfd_amplitude_v": ilfd_amplitude}
    return own, bias, figures


# BLOCKS

def block(bench, case, vctrl, array, names, need=()):
    params = {"case": case, "vc": f"{vctrl:.5f}", "array": array}
    clear(bench, names)
    found = bench.figures("noise_blocks.sp", params, list(need), f"noise_blocks{case}")
    return found, [noise.read_noise(bench.dir / name) for name in names]


def detector_overlap(bench):
    found = bench.figures("pfd.sp", {"case": 2, "tskew": 0}, ["overlap_ps"], "noise_pfd")
    overlap = found["overlap_ps"] * 1e-12
    if not 0 < overlap < 0.5 / FREF:
        raise NoiseError(f"up and dn overlap for {found['overlap_ps']:.1f} ps")
    return overlap


# RUN

def run(bench):
    out, notes = {}, []
    fit, band, array, lock, _ = model_blocks.corner_fit(bench)
    loop, width, margin = loop_model(bench, fit, band, array, lock)
    out["lock_band"], out["lock_array"], out["lock_vctrl_v"] = band, array, lock
    out["bandwidth_mhz"], out["phase_margin_deg"] = width, margin
    out["icp_ua"], out["kvco_mhz_per_v"] = loop.icp * 1e6, loop.kvco / 1e6
    at = noise.offsets()
    shaping = loop.shaping(at)
    carrier = TARGET_GHZ * 1e9
    output = {}

    # VCO, and the bias through its tail
    period = 1 / (model_fit.frequency(fit, band, lock) * 1e9)
    own, bias_vco, figures = oscillator(bench, band, lock, array, period, at)
    out.update(figures)
    free = sum(own.values())
    for offset in (1e6, 10e6):
        out[f"vco_pn_{offset / 1e6:.0f}mhz_dbc"] = float(noise.dbc(
            noise.loglog(at, free, offset)))
    for name, psd in own.items():
        notes.append(f"VCO {name} at 1 MHz: {float(noise.dbc(noise.loglog(at, psd, 1e6))):.1f} "
                     "dBc/Hz free-running")
    output["vco"] = free * shaping["vco"]

    # Pump. Its sources reach vctrl only while up and dn overlap, so its noise passes a
    # window of that share of the period. The window keeps that share of white noise and its
    # square of noise slower than a period. The share alone, which overstates slow noise, is
    # printed as pump_fraction_ps.
    overlap = detector_overlap(bench)
    duty = overlap * FREF
    out["pump_overlap_ps"], out["pump_duty_pct"] = overlap * 1e12, duty * 100
    _, (on, off) = block(bench, 2, lock, array, ["noise_pump_on.raw", "noise_pump_off.raw"])
    through = {}
    for name, instance in (("pump", "xcp"), ("bias", "xbias")):
        idle = (1 - duty) * loglog_on(off, instance, at)
        window = noise.gated(on.freq, on.cell(instance), duty, FREF, at)
        through[name] = (window + idle) * shaping["current"]
        fraction = (duty * loglog_on(on, instance, at) + idle) * shaping["current"]
        out[f"{name}_fraction_ps"] = noise.jitter(at, fraction, carrier) * 1e12
    output["pump"] = through["pump"]
    output["bias"] = bias_vco * shaping["vco"] + through["bias"]
    out["bias_vco_ps"] = noise.jitter(at, bias_vco * shaping["vco"], carrier) * 1e12

    # reference buffer: its first stage's noise over the slope of a reference crossing
    _, (refbuf,) = block(bench, 1, lock, array, ["noise_refbuf.raw"], ["refbuf_stage1_v"])
    stage = refbuf.cell("xrefbuf")
    slope = refbuf.gain(FREF) * 2 * math.pi * FREF * REF_VPP / 2
    out["ref_edge_fs"] = edge_rms(refbuf.freq, stage, slope) * 1e15
    output["ref"] = noise.edge_phase(refbuf.freq, stage, slope, FREF, at) * shaping["input"]

    # filter
    _, (lpf,) = block(bench, 3, lock, array, ["noise_lpf.raw"])
    output["lpf"] = loglog_on(lpf, "xlpf", at) * shaping["voltage"]

    # dividers: the ILFD's own noise that the lock leaves, and the prescaler's input stage
    divide = carrier / 2
    found, (ilfd,) = block(bench, 4, lock, array, ["noise_ilfd.raw"], ["ilfd_g_s", "ilfd_c_f"])
    current = noise.loglog(ilfd.freq, ilfd.cell("xilfd") + ilfd.cell("xxfmr"), divide)
    ilfd_free = noise.tank_free_running(current, found["ilfd_c_f"],
                                        figures["ilfd_amplitude_v"], at)
    out["ilfd_pn_1mhz_dbc"] = float(noise.dbc(noise.loglog(at, ilfd_free, 1e6)))
    locked = noise.injection_locked(ilfd_free, at, model_fit.ilfd_pole(fit, array, TARGET_GHZ))
    _, (prescaler,) = block(bench, 5, lock, array, ["noise_prescaler.raw"])
    stage = prescaler.cell("xpre")
    slope = prescaler.gain(divide) * 2 * math.pi * divide * figures["ilfd_amplitude_v"] / 2
    out["prescaler_edge_fs"] = edge_rms(prescaler.freq, stage, slope) * 1e15
    edges = noise.edge_phase(prescaler.freq, stage, slope, FREF, at)
    output["divider"] = (locked / DIVIDE ** 2 + edges) * shaping["input"]

    shares, total = noise.budget(at, output, carrier)
    out["jitter_estimate_ps"] = total * 1e12
    for name, value in shares.items():
        out[f"{name}_ps"] = value * 1e12
    write_spectra(bench, at, output, free)
    for note in notes:
        print(f"note: {note}")
    return out


def edge_rms(freq, psd, slope):
    """rms time noise of one edge from a voltage noise over its whole spectrum."""
    if not slope > 0:
        raise NoiseError(f"edge slope {slope} is not positive")
    return math.sqrt(noise.integrate(freq, psd, (freq[0], freq[-1]))) / slope


def loglog_on(spectrum, instance, at):
    return noise.loglog(spectrum.freq, spectrum.cell(instance), at)


def write_spectra(bench, at, output, free):
    """noise_budget.csv in the run folder: each source's output phase noise, their total and
    the free-running VCO, in dBc/Hz by offset."""
    names = list(output)
    columns = [at] + [noise.dbc(output[name]) for name in names] + \
        [noise.dbc(sum(output.values())), noise.dbc(free)]
    header = ",".join(["offset_hz"] + names + ["total", "vco_free"])
    np.savetxt(bench.dir / "noise_budget.csv", np.column_stack(columns), delimiter=",",
               header=header, comments="", fmt="%.6g")
