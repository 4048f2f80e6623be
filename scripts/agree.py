#!/usr/bin/env python3
"""Agreement bench: the whole transistor circuit and the model, noise off, from the same wake-up."""

import os
import re
import subprocess
import sys

import codes as code_reader
import model_params
import model_run
from power import resolve

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COUNT = 16
LSB = 3.0 / 256
T_PD_NS = 100.0


class AgreeError(Exception):
    pass


def transistor_deck(header, netlist, vdd, vddd, vdiff):
    """The wake bench's deck with this run's supply and input."""
    deck = resolve(os.path.join(ROOT, "benches/wake.sp"), ROOT)
    title, body = deck.split("\n", 1)
    settings = f".param vdd={vdd}\n.param vddd={vddd}\n.param vdiff={vdiff}\n"
    body = re.sub(r"(?m)^\.end\s*$", settings + ".end", body)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}\n"


def transistor_codes(header, netlist, workdir, vdd, vddd, vdiff):
    folder = os.path.join(workdir, "transistors")
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "wake.sp")
    with open(deck, "w") as handle:
        handle.write(transistor_deck(header, netlist, vdd, vddd, vdiff))
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
        environment["SPICE_USERINIT_DIR"] = folder
    done = subprocess.run(["ngspice", "-b", "wake.sp"], cwd=folder, capture_output=True, text=True,
                          env=environment)
    log = done.stdout + done.stderr
    with open(os.path.join(folder, "wake.log"), "w") as handle:
        handle.write(log)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|Fatal)\b|Timestep too small", log):
        raise AgreeError(f"the transistor run failed, see {folder}/wake.log")
    return read_transistors(os.path.join(folder, "codes.txt"))


def read_transistors(path):
    """Codes of the transistor run, the mean of their ideal values and the wake-up time in ns."""
    try:
        record = code_reader.read_record(path)
        pd_fall, valid_rise, codes, ideal = code_reader.read_codes(
            record, COUNT, 500e-9, code_reader.SETTLE_NS * 1e-9, 19 * 500e-9 / 24, LSB, 127.5)
    except code_reader.RecordError as error:
        raise AgreeError(f"transistor codes: {error}")
    return codes, sum(ideal) / COUNT, code_reader.wakeup_ns(pd_fall, valid_rise)


def compare(model, transistors):
    """Mean of the model's codes minus the transistors', and how many codes differ by more than 1 LSB."""
    if len(model) != COUNT or len(transistors) != COUNT:
        raise AgreeError(f"{len(model)} model and {len(transistors)} transistor codes, not {COUNT} each")
    difference = sum(model) / COUNT - sum(transistors) / COUNT
    apart = sum(1 for ours, theirs in zip(model, transistors) if abs(ours - theirs) > 1)
    return difference, apart


def main():
    errors = (AgreeError, model_params.ParamError, model_run.ModelError, OSError)
    try:
        run = model_params.signoff_environment()
        header, netlist, workdir, vdd = run["header"], run["netlist"], run["workdir"], run["vdd"]
        try:
            vdiff = float(os.environ["SIGNOFF_VDIFF"])
        except (KeyError, ValueError) as error:
            raise AgreeError(f"the signoff environment gives no input level ({error})")
        transistors, wanted, wakeup = transistor_codes(header, netlist, workdir, vdd, run["vddd"], vdiff)
    except errors as error:
        print(f"agree.py: {error}", file=sys.stderr)
        return 1

    # transistor figures first, so that a failed model run leaves them in the log
    print("transistor codes: " + " ".join(map(str, transistors)))
    print(f"transistor_error_lsb = {sum(transistors) / COUNT - wanted:.4f}")
    print(f"wakeup_ns = {wakeup:.2f}", flush=True)

    try:
        params = model_params.measure(header, netlist, workdir, vdd, run["vddd"], noise=False)
        vvp = model_run.bench()
        model = model_run.run(vvp, model_run.quiet(params, set()), workdir, "agree", COUNT,
                              vdiff=vdiff, t_pd_ns=T_PD_NS, vdd=vdd)
        difference, apart = compare(model, transistors)
    except errors as error:
        print(f"agree.py: {error}", file=sys.stderr)
        return 1

    print("model codes: " + " ".join(map(str, model)))
    print(f"model_error_lsb = {sum(model) / COUNT - wanted:.4f}")
    print(f"codes_apart = {apart}")
    print(f"mean_diff_lsb = {difference:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
