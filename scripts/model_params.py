#!/usr/bin/env python3
"""Parameters of the real-number loop model, from short runs of the CDAC, the integrator and the
comparator at the corner and mismatch sample that signoff gives."""

import collections
import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from dac_estimate import WeightError, read_steps  # noqa: E402
from power import resolve  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CAPS = 12
HALVES = (("p", "s"), ("p", "r"), ("n", "s"), ("n", "r"))
VREF = 1.5

# comparator ramp: a coarse pass finds the decision change, a fine one resolves it
# a mismatch sample at ff_hot put the trip point beyond -48 mV, so the coarse pass spans 200 mV
COARSE_SPAN = 200e-3
COARSE_DECISIONS = 40
FINE_MARGIN = 0.5e-3
FINE_DECISIONS = 48
COMPARATOR_NOISE_FROM = 1e6
BUFFER_NOISE_BAND = (1e6, 10e9)
SAMPLING_NOISE_BAND = (1e3, 100e9)

# Frames of the integrator deck. The controller's first swap after its integrator reset raises
# int_ph, so the first frame, which gives q_reset, must have int_ph high.
FRAMES = 8
FIRST_PHASE = 1

ERROR_LINE = re.compile(r"Error\b|simulation\(s\) aborted|no simulations run")


class ParamError(Exception):
    pass


# Deck assembly and runs

def deck_text(path, header, netlist, extra=""):
    """The deck with its $ROOT includes inlined, the corner and cells after its title and one thread."""
    title, _, body = resolve(path, ROOT).partition("\n")
    control = re.search(r"^\s*\.control\s*$", body, re.MULTILINE | re.IGNORECASE)
    if not control:
        raise ParamError(f"{os.path.relpath(path, ROOT)} has no .control section")
    if not re.search(r"^\s*set\s+num_threads\s*=\s*1\s*$", body, re.MULTILINE):
        body = body[:control.end()] + "\nset num_threads=1" + body[control.end():]
    return f"{title}\n.include {header}\n.include {netlist}\n{extra}\n{body}\n"


class Runner:
    """Runs ngspice decks in one folder and keeps the CPU that each took."""

    def __init__(self, workdir):
        self.workdir = workdir
        self.cpu = collections.OrderedDict()

    def run(self, name, text, outputs=()):
        for output in outputs:
            path = os.path.join(self.workdir, output)
            if os.path.exists(path):
                os.remove(path)
        deck = os.path.join(self.workdir, f"{name}.sp")
        with open(deck, "w") as handle:
            handle.write(text)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = subprocess.run(["ngspice", "-b", deck], cwd=self.workdir, capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[name] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        log = result.stdout + result.stderr
        with open(os.path.join(self.workdir, f"{name}.log"), "w") as handle:
            handle.write(log)
        check_log(name, log, result.returncode)
        for output in outputs:
            if not os.path.exists(os.path.join(self.workdir, output)):
                raise ParamError(f"{name}.sp did not write {output}")
        return log


def check_log(name, log, returncode):
    if returncode != 0:
        raise ParamError(f"ngspice failed on {name}.sp (exit {returncode}), see {name}.log")
    error = ERROR_LINE.search(log)
    if error:
        line = log[error.start():].split("\n", 1)[0].strip()
        raise ParamError(f"ngspice reports {line!r} in {name}.log")


def figures(log, names, source):
    """Values printed as 'name = value' in an ngspice log."""
    found = collections.OrderedDict()
    for name in names:
        match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE)
        if not match:
            raise ParamError(f"{source} prints no {name}")
        try:
            value = float(match.group(1))
        except ValueError:
            raise ParamError(f"{source} prints {name} as {match.group(1)!r}")
        if not math.isfinite(value):
            raise ParamError(f"{source} prints {name} as {match.group(1)!r}")
        found[name] = value
    return found


# CDAC

def cdac_params(steps, caps):
    """Top-plate steps of every half, named by side, half and capacitor, and the input gain k_in."""
    if caps != CAPS:
        raise ParamError(f"the DAC steps cover {caps} capacitors, the model takes {CAPS}")
    params = collections.OrderedDict()
    for cap in range(CAPS - 1, -1, -1):
        for side, half in HALVES:
            params[f"step_{side}_{half}_{cap}"] = steps[side, half, cap]
    params["k_in"] = sum(steps.values()) / (2 * VREF)
    return params


def dac_settling(log):
    """How far a top plate of the dac_weights deck still moves in the last 5 ns before a step, in uV."""
    return figures(log, ["settle_uv"], "the dac_weights deck")["settle_uv"]


def frozen_weights(params):
    """Each p-side bottom plate's share of the top plate, a_s<i> and a_r<i>, for the sampling noise deck."""
    shares = [f"a_{half}{cap}={params[f'step_p_{half}_{cap}'] / VREF:.9g}"
              for cap in range(CAPS - 1, -1, -1) for half in "sr"]
    return ".param " + " ".join(shares)


# Integrator

def read_frames(log, count=FRAMES, source="the integrator frames deck"):
    """The deck's per-frame table, frame k = 0 to count - 1, states in volts with each frame's int_ph."""
    lines = log.splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(r"\s*frame\s+r\s+in1\s+in2\s", line)]
    if len(starts) != 1:
        raise ParamError(f"{source} prints {len(starts)} frame tables, not one")
    columns = ("r", "in1", "in2", "w1", "w2", "s1", "s2")
    frames = []
    for k, line in enumerate(lines[starts[0] + 1:starts[0] + 1 + count]):
        fields = line.split()
        if len(fields) != 2 + len(columns) or fields[0] != str(k + 1):
            raise ParamError(f"{source} frame table row {k + 1} reads {line.strip()!r}")
        try:
            values = [float(field) * 1e-3 for field in fields[1:-1]]
        except ValueError:
            raise ParamError(f"{source} frame table row {k + 1} is not numeric")
        if not all(math.isfinite(value) for value in values):
            raise ParamError(f"{source} frame table row {k + 1} is not finite")
        if fields[-1] not in ("0", "1"):
            raise ParamError(f"{source} frame table row {k + 1} gives int_ph as {fields[-1]!r}")
        frames.append(dict(zip(columns, values), ph=int(fields[-1])))
    if len(frames) != count:
        raise ParamError(f"{source} frame table has {len(frames)} rows, not {count}")
    return frames


def least_squares(rows, targets, names, what):
    """Coefficients of a linear fit, and the rms of what it leaves, refusing a fit the frames cannot tell."""
    matrix, values = np.array(rows, float), np.array(targets, float)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1] or matrix.shape[0] <= matrix.shape[1]:
        raise ParamError(f"the frames cannot tell {', '.join(names)} apart for {what}")
    solution = np.linalg.lstsq(matrix, values, rcond=None)[0]
    left = values - matrix @ solution
    return dict(zip(names, solution)), float(np.sqrt(np.mean(left ** 2)))


def integrator_params(log):
    """Write and stacking coefficients of both integrators from the frames deck, and the rms that
    each of the four fits leaves.

    The seen states s1 and s2 are what the stacked capacitors add to the residue r at the
    followers' inputs, and they carry a share beta of r because the far plates share charge with
    their parasitics. So s = t * (state written in the last frame) + beta * r + q[ph], and the
    writes are w1 = g1_r r + g1_s1 s1 + c1[ph] and w2 = g2_r r + g2_s1 s1 + g2_s2 s2 + c2[ph].
    Frame 0 follows the reset and gives q_reset, for the controller's first swap.
    """
    frames = read_frames(log)
    phase = [frame["ph"] for frame in frames]
    if phase[0] != FIRST_PHASE:
        raise ParamError(f"the integrator deck's first frame has int_ph {phase[0]}, but the controller's "
                         f"first swap after reset gives {FIRST_PHASE}")
    if any(phase[k] == phase[k - 1] for k in range(1, len(phase))):
        raise ParamError(f"the integrator deck's frames do not swap every frame (int_ph {phase})")
    params = collections.OrderedDict()
    residuals = collections.OrderedDict()
    for buffer in (1, 2):
        rows = [[frames[k - 1][f"w{buffer}"], frames[k]["r"], phase[k] == 0, phase[k] == 1]
                for k in range(1, len(frames))]
        fitted, left = least_squares(rows, [frames[k][f"s{buffer}"] for k in range(1, len(frames))],
                                     ["t", "beta", "q0", "q1"], f"the stacking of integrator {buffer}")
        params[f"t{buffer}"] = fitted["t"]
        params[f"beta{buffer}"] = fitted["beta"]
        params[f"q{buffer}_ph0"] = fitted["q0"]
        params[f"q{buffer}_ph1"] = fitted["q1"]
        params[f"q{buffer}_reset"] = frames[0][f"s{buffer}"] - fitted["beta"] * frames[0]["r"]
        residuals[f"stack{buffer}"] = left

    inputs = {1: ("r", "s1"), 2: ("r", "s1", "s2")}
    for buffer in (1, 2):
        rows = [[frame[name] for name in inputs[buffer]] + [phase[k] == 0, phase[k] == 1]
                for k, frame in enumerate(frames)]
        names = [f"g{buffer}_{name}" for name in inputs[buffer]]
        fitted, left = least_squares(rows, [frame[f"w{buffer}"] for frame in frames], names + ["c0", "c1"],
                                     f"the write of integrator {buffer}")
        for name in names:
            params[name] = fitted[name]
        params[f"c{buffer}_ph0"] = fitted["c0"]
        params[f"c{buffer}_ph1"] = fitted["c1"]
        residuals[f"write{buffer}"] = left
    return params, residuals


# Comparator

def read_ramp(path, vdd):
    """Decisions of the offset deck as (differential input, decision) pairs, in the order taken."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise ParamError(f"cannot read {path}: {error.strerror}")
    if len(lines) < 2:
        raise ParamError(f"{path} holds {len(lines)} decisions, too few for a ramp")
    decisions = []
    for number, fields in enumerate(lines):
        if len(fields) != 3:
            raise ParamError(f"{path} decision {number} reads {' '.join(fields)!r}, not 'DECISION VDIFF CMP'")
        try:
            index, vdiff, level = int(fields[0]), float(fields[1]), float(fields[2])
        except ValueError:
            raise ParamError(f"{path} decision {number} is not numeric")
        if index != number:
            raise ParamError(f"{path} gives decision {index} where {number} belongs")
        if not (math.isfinite(vdiff) and math.isfinite(level)):
            raise ParamError(f"{path} decision {number} is not finite")
        if 0.2 * vdd < level < 0.8 * vdd:
            raise ParamError(f"{path} decision {number} left cmp at {level:.3g} V, between the rails")
        decisions.append((vdiff, level > vdd / 2))
    return decisions


def first_change(decisions):
    """Inputs of the last decision before the first change and of the first one after it."""
    for index in range(1, len(decisions)):
        if decisions[index][1] != decisions[0][1]:
            return decisions[index - 1][0], decisions[index][0]
    raise ParamError(f"the decision stays {int(decisions[0][1])} from {decisions[0][0] * 1e3:.3g} mV "
                     f"to {decisions[-1][0] * 1e3:.3g} mV")


def ramp_offset(decisions):
    """Differential input where the decision first changes, halfway between the two decisions."""
    before, after = first_change(decisions)
    return (before + after) / 2


def comparator_pair(netlist_text):
    """The comparator's tail and input pair as volcas_comparator_pair, for the noise deck."""
    body = subckt(netlist_text, "volcas_comparator")
    devices = [line.split() for line in body if line[:1].lower() == "x" and "pfet" in line.lower()]
    pair = {gate: [fields for fields in devices if len(fields) > 5 and fields[2] == gate] for gate in ("inp", "inn")}
    for gate, found in pair.items():
        if len(found) != 1:
            raise ParamError(f"volcas_comparator has {len(found)} PMOS gates on {gate}, the noise deck takes one")
    positive, negative = pair["inp"][0], pair["inn"][0]
    if positive[3] != negative[3]:
        raise ParamError("the comparator's input pair has no common source")
    tail = positive[3]
    tails = [fields for fields in devices if tail in (fields[1], fields[3]) and fields not in (positive, negative)]
    if len(tails) != 1:
        raise ParamError(f"volcas_comparator has {len(tails)} PMOS devices on {tail}, the noise deck takes one")
    rename = {tails[0][2]: "tail_gate", positive[1]: "drain_p", negative[1]: "drain_n"}
    ports = {"inp", "inn", "tail", "vdda", "tail_gate", "drain_p", "drain_n"}
    lines = [".subckt volcas_comparator_pair inp inn tail_gate drain_p drain_n vdda"]
    for fields in (tails[0], positive, negative):
        nodes = [tail if node == tail else rename.get(node, node) for node in fields[1:5]]
        stray = [node for node in nodes if node not in ports]
        if stray:
            raise ParamError(f"comparator device {fields[0]} reaches {', '.join(stray)} outside the pair")
        lines.append(" ".join([fields[0]] + nodes + fields[5:]))
    lines.append(".ends volcas_comparator_pair")
    return "\n".join(lines)


def subckt(netlist_text, name):
    """Lines of one subcircuit with continuations joined."""
    joined = re.sub(r"\n\+", " ", netlist_text)
    match = re.search(rf"^\.subckt\s+{name}\b.*?$(.*?)^\.ends\b", joined, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise ParamError(f"the netlist has no subcircuit {name}")
    return [line.strip() for line in match.group(1).splitlines() if line.strip() and not line.startswith("*")]


# Noise

def read_spectrum(path):
    """Frequency and noise density (V/sqrt(Hz)) pairs written by wrdata."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ParamError(f"cannot read {path}: {error.strerror}")
    spectrum = []
    for number, fields in enumerate(lines, start=1):
        if len(fields) != 2:
            raise ParamError(f"{path} line {number} reads {' '.join(fields)!r}, not 'FREQUENCY DENSITY'")
        try:
            frequency, density = float(fields[0]), float(fields[1])
        except ValueError:
            raise ParamError(f"{path} line {number} is not numeric")
        # a fully-on nfet_g5v0d10v5 gives negative thermal noise in the kit's models
        if not (math.isfinite(density) and density > 0):
            raise ParamError(f"{path} gives a noise density of {fields[1]} at {fields[0]} Hz")
        if spectrum and not frequency > spectrum[-1][0]:
            raise ParamError(f"{path} line {number} does not rise in frequency")
        spectrum.append((frequency, density))
    if len(spectrum) < 2:
        raise ParamError(f"{path} holds {len(spectrum)} noise points, too few to integrate")
    return spectrum


def band_power(f1, p1, f2, p2, low, high):
    """Integral over low..high of a power law through (f1, p1) and (f2, p2)."""
    slope = math.log(p2 / p1) / math.log(f2 / f1)
    if abs(slope + 1) < 1e-9:
        return p1 * f1 * math.log(high / low)
    return p1 * f1 / (slope + 1) * ((high / f1) ** (slope + 1) - (low / f1) ** (slope + 1))


def integrate_noise(spectrum, low, high):
    """RMS noise from low to high Hz, with the power density a power law between points."""
    if not spectrum[0][0] <= low < high <= spectrum[-1][0]:
        raise ParamError(f"the band {low:.3g} to {high:.3g} Hz is not inside the simulated "
                         f"{spectrum[0][0]:.3g} to {spectrum[-1][0]:.3g} Hz")
    power = 0.0
    for (f1, d1), (f2, d2) in zip(spectrum, spectrum[1:]):
        start, stop = max(f1, low), min(f2, high)
        if start < stop:
            power += band_power(f1, d1 ** 2, f2, d2 ** 2, start, stop)
    return math.sqrt(power)


# All blocks

def measure(header, netlist, workdir, vdd, vddd, notes=None, noise=True, bench=None):
    """Every model parameter at the corner and sample of header, in the model's order.
    With noise false the three .noise decks are not run and every sigma is zero. Figures of the
    block runs that are no parameters (fit residuals, DAC settling) go into bench when given."""
    notes = [] if notes is None else notes
    bench = collections.OrderedDict() if bench is None else bench
    runner = Runner(workdir)
    try:
        with open(netlist) as handle:
            netlist_text = handle.read()
    except OSError as error:
        raise ParamError(f"cannot read {error.filename}: {error.strerror}")
    params = collections.OrderedDict()

    # CDAC
    log = runner.run("dac_weights", deck_text(os.path.join(ROOT, "benches/dac_weights.sp"), header, netlist),
                     ["dac_steps.txt"])
    try:
        params.update(cdac_params(*read_steps(os.path.join(workdir, "dac_steps.txt"))))
    except WeightError as error:
        raise ParamError(str(error))
    bench["dac_settle_uv"] = dac_settling(log)

    # integrator gains and stacking
    log = runner.run("integrator_frames", deck_text(os.path.join(ROOT, "benches/model/integrator_frames.sp"),
                                                    header, netlist))
    integrator, residuals = integrator_params(log)
    params.update(integrator)
    for name, left in residuals.items():
        bench[f"fit_residual_{name}_mv"] = left * 1e3

    # comparator offset, coarse then fine
    offset_deck = os.path.join(ROOT, "benches/model/comparator_offset.sp")
    ramp = os.path.join(workdir, "comparator_ramp.txt")
    window = (-COARSE_SPAN, COARSE_SPAN)
    records = {}
    for name, decisions in (("comparator_coarse", COARSE_DECISIONS), ("comparator_fine", FINE_DECISIONS)):
        extra = f".param decisions = {decisions} ramp_start = {window[0]:.9g} ramp_stop = {window[1]:.9g}"
        log = runner.run(name, deck_text(offset_deck, header, netlist, extra), ["comparator_ramp.txt"])
        record = os.path.join(workdir, f"{name}_ramp.txt")
        os.replace(ramp, record)
        records[name] = read_ramp(record, vdd)
        before, after = first_change(records[name])
        window = (min(before, after) - FINE_MARGIN, max(before, after) + FINE_MARGIN)
    if records["comparator_fine"][0][1] != records["comparator_coarse"][0][1]:
        raise ParamError("the fine ramp starts past the decision change that the coarse one found")
    params["v_os"] = ramp_offset(records["comparator_fine"])
    integration = figures(log, ["integration_s"], "the comparator offset deck")["integration_s"]
    if not 0 < integration < 1 / 48e6:
        raise ParamError(f"the comparator integrates for {integration:.3g} s, outside an evaluation half")

    if not noise:
        for name in ("sigma_cmp", "sigma_bf1", "sigma_bf2", "sigma_ktc"):
            params[name] = 0.0
        notes.append("noise decks not run, every sigma set to zero")
        for name, seconds in runner.cpu.items():
            notes.append(f"{name} deck, {seconds:.1f} s of CPU")
        return params

    # comparator noise
    noise_deck = os.path.join(ROOT, "benches/model/comparator_noise.sp")
    log = runner.run("comparator_noise", deck_text(noise_deck, header, netlist, comparator_pair(netlist_text)),
                     ["comparator_noise.txt"])
    stop = 1 / (2 * integration)
    params["sigma_cmp"] = integrate_noise(read_spectrum(os.path.join(workdir, "comparator_noise.txt")),
                                          COMPARATOR_NOISE_FROM, stop)
    notes.append(f"sigma_cmp estimate, input-referred noise of the comparator's input pair with the tail on and "
                 f"the drains at 0.3 V, from {COMPARATOR_NOISE_FROM:.3g} Hz to 1/(2 T), T {integration * 1e9:.3f} ns")

    # integrator write noise
    outputs = ["integrator_noise_bf1.txt", "integrator_noise_bf2.txt"]
    log = runner.run("integrator_noise", deck_text(os.path.join(ROOT, "benches/model/integrator_noise.sp"),
                                                   header, netlist), outputs)
    totals = figures(log, ["onoise_total_bf1", "onoise_total_bf2"], "the integrator noise deck")
    for buffer, output in zip((1, 2), outputs):
        sigma = integrate_noise(read_spectrum(os.path.join(workdir, output)), *BUFFER_NOISE_BAND)
        total = totals[f"onoise_total_bf{buffer}"]
        if abs(sigma - total) > 0.02 * total:
            raise ParamError(f"buffer {buffer} noise integrates to {sigma:.4g} V but ngspice gives {total:.4g} V")
        params[f"sigma_bf{buffer}"] = sigma
    notes.append(f"sigma_bf1 and sigma_bf2 estimates, differential noise across ce1 and ce2 while the followers "
                 f"write them (int_ph low), {BUFFER_NOISE_BAND[0]:.3g} to {BUFFER_NOISE_BAND[1]:.3g} Hz")

    # sampling noise, each side apart
    outputs = ["sampling_noise.txt", "sampling_noise_top.txt"]
    log = runner.run("sampling_noise", deck_text(os.path.join(ROOT, "benches/model/sampling_noise.sp"),
                                                 header, netlist, frozen_weights(params)), outputs)
    totals = figures(log, ["onoise_total_frozen", "onoise_total_top"], "the sampling noise deck")
    sides = {}
    for name, output in zip(("frozen", "top"), outputs):
        sides[name] = integrate_noise(read_spectrum(os.path.join(workdir, output)), *SAMPLING_NOISE_BAND)
        total = totals[f"onoise_total_{name}"]
        if abs(sides[name] - total) > 0.02 * total:
            raise ParamError(f"the sampled {name} noise integrates to {sides[name]:.4g} V but ngspice gives {total:.4g} V")
    params["sigma_ktc"] = math.sqrt(2) * sides["frozen"]
    bench["ktc_tracking_top_uv"] = math.sqrt(2) * sides["top"] * 1e6
    notes.append(f"sigma_ktc estimate from .noise, the charge that one top plate keeps when smp_top opens (its "
                 f"voltage less the bottom plates' shares) from {SAMPLING_NOISE_BAND[0]:.3g} to "
                 f"{SAMPLING_NOISE_BAND[1]:.3g} Hz, times the square root of 2 for the two sides; "
                 f"ktc_tracking_top_uv is the tracking top plate's own noise alike")

    for name, seconds in runner.cpu.items():
        notes.append(f"{name} deck, {seconds:.1f} s of CPU")
    return params


def signoff_environment():
    """Header, netlist, folder and supplies of the run that signoff gives a command bench."""
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        return {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
                "workdir": os.environ["SIGNOFF_DIR"], "vdd": vdd,
                "vddd": float(os.environ.get("SIGNOFF_VDDD", vdd))}
    except (KeyError, ValueError) as error:
        raise ParamError(f"the signoff environment is incomplete ({error})")
