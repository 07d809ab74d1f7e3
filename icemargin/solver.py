"""ngspice runs and their solver account."""
import os
import re
import resource
import subprocess
import sys
import time

# Transient settings of the macro decks, and the tight run that the band is measured against.
# KLU solves the macro about 1.7 times faster than the sparse default, and gear integration damps
# the ringing that slowed trapezoidal steps at ff_1v98_m40 by about 1.4 times. Bypass skips the
# model of a device whose voltages have not moved, mostly cells that hold their state, and cut the
# device load time of readwrite at tt_1v80_25 by 35%. A truncation tolerance of 10, a 0.1 mV voltage
# floor and a 10 pA current floor cut readwrite at tt_1v80_25 by 18%. The 2 ns step cap is a tenth
# of the clock period, because a 0.2 ns cap forced 100 steps a cycle while nothing moved.
# `make band` measures what these settings cost in accuracy against the tight ones.
SETTINGS = {
    "macro": {
        "options": ".options klu method=gear bypass=1 trtol=10 vntol=1e-4 abstol=1e-11",
        "max_step": "2n",
    },
    "tight": {
        "options": ".options klu method=gear bypass=0 reltol=1e-4",
        "max_step": "10p",
    },
}
SETTINGS_VARIABLE = "ICEMARGIN_SOLVER"

# rusage lines, by the name the account gives them
ACCOUNT_LINES = {
    "points": "Transient timepoints",
    "rejected": "Rejected timepoints",
    "iterations": "Transient iterations",
    "elapsed_s": "Total elapsed time (seconds)",
    "analysis_s": "Transient analysis time",
    "load_s": "Transient load time",
    "factor_s": "Transient factor time",
    "solve_s": "Transient solve time",
}


class SolverError(RuntimeError):
    """An ngspice run that failed, or whose account cannot be read."""


def settings(name=None):
    """The transient settings by name, or by ICEMARGIN_SOLVER, or the macro decks' own."""
    name = name or os.environ.get(SETTINGS_VARIABLE) or "macro"
    if name not in SETTINGS:
        raise SolverError(f"unknown solver settings {name!r}; known: {', '.join(SETTINGS)}")
    return dict(SETTINGS[name], name=name)


def read_account(text, deck="the run", transient=True):
    """Points, rejected points, iterations and times from the last `rusage all` of a log.

    setup_s is the elapsed time before the transient's first step: parsing, subcircuit expansion
    and device setup. Without a transient the account holds the elapsed time and the iterations
    of every analysis.
    """
    if not transient:
        return read_lines(text, deck, {"elapsed_s": ACCOUNT_LINES["elapsed_s"], "iterations": "Total iterations"})
    account = read_lines(text, deck, ACCOUNT_LINES)
    accepted = account["points"] - account["rejected"]
    if accepted <= 0:
        raise SolverError(f"{deck} accepted no time point ({account['points']} points, {account['rejected']} rejected)")
    account["accepted"] = accepted
    account["iterations_per_point"] = account["iterations"] / accepted
    account["setup_s"] = account["elapsed_s"] - account["analysis_s"]
    return account


def read_lines(text, deck, lines):
    account = {}
    for key, label in lines.items():
        found = re.findall(rf"^{re.escape(label)}\s*=\s*(\S+)\s*$", text, re.M)
        if not found:
            raise SolverError(f"no '{label}' in the solver account of {deck}; does the deck end with rusage all?")
        try:
            account[key] = float(found[-1])
        except ValueError:
            raise SolverError(f"'{label}' of {deck} reads {found[-1]!r}") from None
    for key in ("points", "rejected", "iterations"):
        if key not in account:
            continue
        if account[key] != int(account[key]) or account[key] < 0:
            raise SolverError(f"{lines[key]} of {deck} is {account[key]}, not a count")
        account[key] = int(account[key])
    return account


def account_line(name, account):
    if "points" not in account:
        return f"solver account {name}: {account['iterations']} iterations, {account['elapsed_s']:.1f} s in all"
    return (f"solver account {name}: {account['points']} points, {account['rejected']} rejected, "
            f"{account['iterations']} iterations ({account['iterations_per_point']:.2f} an accepted point), "
            f"setup {account['setup_s']:.1f} s, analysis {account['analysis_s']:.1f} s "
            f"(load {account['load_s']:.1f}, factor {account['factor_s']:.1f}, solve {account['solve_s']:.1f})")


def run(run_dir, deck, error=SolverError, fatal=(), transient=True):
    """Run ngspice on a deck in its folder, check its log, print its account, and return the log."""
    log = deck.with_suffix(".log")
    print(f"running ngspice on {deck.name}", flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise error(f"ngspice failed on {deck.name} (exit {result.returncode}); see {log}")
    for line in ("Error:", "error on line", "Timestep too small", "singular matrix", *fatal):
        if line.lower() in text.lower():
            raise error(f"ngspice reported '{line}' on {deck.name}; see {log}")
    try:
        account = read_account(text, deck.name, transient)
    except SolverError as problem:
        raise error(str(problem)) from None
    print(account_line(deck.stem, account), flush=True)
    return text


def cpu_seconds():
    """User and system time of this process and every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def report(label, compute, errors):
    """Run a bench's computation, print its figures as name = value, and return its exit status.

    The bench's own cost follows its figures, as cpu_s and wall_s, for the cost table and the time-outs.
    """
    start = time.monotonic()
    try:
        figures = compute()
    except (SolverError, *errors) as error:
        print(f"{label} failed: {error}", file=sys.stderr, flush=True)
        return 1
    figures["cpu_s"] = round(cpu_seconds(), 1)
    figures["wall_s"] = round(time.monotonic() - start, 1)
    for key, value in figures.items():
        print(f"{key} = {value}", flush=True)
    return 0
