"""Worst figures of a swept signoff sim."""

from __future__ import annotations

import argparse
import csv
import re
import sys

CASE = re.compile(r"^(?P<bench>\S+) (?P<corner>\S+)(?P<params>(?: [^\s:=]+=[^\s:=,]+)*): (?P<rest>.*)$")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_.]*)=([-+0-9.eEinfa]+)$")
LIMIT = re.compile(r"^([A-Za-z_][A-Za-z0-9_.]*)(>=|<=|>|<)([-+0-9.eE]+)$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    """A SPICE number with its scale suffix, as --at writes it."""
    m = re.match(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$", text.lower())
    if not m:
        raise ValueError(f"not a number: {text}")
    return float(m.group(1)) * SCALE.get(m.group(2), 1.0)


def parse_case(line):
    """(label, parameters, figures) of one printed run, figures None for a run that failed."""
    m = CASE.match(line.strip())
    if not m:
        return None
    params = dict(p.split("=", 1) for p in m.group("params").split())
    label = " ".join([m.group("bench"), m.group("corner"), *(f"{k}={v}" for k, v in params.items())])
    figures = {}
    rest = re.sub(r" and \d+ more$", "", m.group("rest"))
    for item in rest.split(", "):
        f = FIGURE.match(item.strip())
        if not f:
            return label, params, None
        figures[f.group(1)] = float(f.group(2))
    return label, params, figures


class Limit:
    def __init__(self, text):
        m = LIMIT.match(text.replace(" ", ""))
        if not m:
            raise argparse.ArgumentTypeError(f"limit {text!r}: write NAME>=VALUE, NAME<=VALUE, NAME>VALUE or NAME<VALUE")
        self.name, self.op, self.value = m.group(1), m.group(2), float(m.group(3))
        self.low = self.op.startswith(">")

    def met(self, x):
        return {">=": x >= self.value, "<=": x <= self.value, ">": x > self.value, "<": x < self.value}[self.op]

    def worse(self, a, b):
        return a < b if self.low else a > b

    def __str__(self):
        return f"{self.op} {self.value:g}"


def failures(figures, limits):
    if figures is None:
        return ["the run failed"]
    out = []
    for lim in limits:
        if lim.name not in figures:
            out.append(f"{lim.name} missing")
        elif not lim.met(figures[lim.name]):
            out.append(f"{lim.name} {figures[lim.name]:.4g} (limit {lim})")
    return out


def moves(cases, param, say):
    """Print each figure's largest change between runs that differ only in param, against the
    run at param's first value."""
    groups = {}
    for label, params, fig in cases:
        if param not in params:
            continue
        rest = " ".join(w for w in label.split(" ") if not w.startswith(param + "="))
        groups.setdefault(rest, []).append((params[param], fig))
    largest, lost = {}, 0
    for rest, runs in groups.items():
        base_value, base = runs[0]
        for value, fig in runs[1:]:
            if base is None or fig is None:
                lost += 1
                continue
            for name in base.keys() & fig.keys():
                change = fig[name] - base[name]
                if name not in largest or abs(change) > abs(largest[name][0]):
                    largest[name] = (change, f"{rest}, {param}={value} against {base_value}")
    pairs = sum(len(runs) - 1 for runs in groups.values())
    say(f"   {param}: {pairs} pair{'s' if pairs != 1 else ''} of runs, {lost} with a failed run")
    for name, (change, where) in sorted(largest.items()):
        say(f"   {name:14s} moves by at most {abs(change):.4g} ({change:+.4g} at {where})")


def read_values(path, param):
    """Cases from a signoff run's values.csv: one run for each place, its rows as figures."""
    runs = {}
    with open(path, newline="") as f:
        for line in csv.DictReader(f):
            words = line["where"].split(" ")
            params = dict(w.split("=", 1) for w in words if "=" in w)
            runs.setdefault(line["where"], (params, {}))[1][line["row"]] = float(line["value"])
    return [(where, params, fig) for where, (params, fig) in runs.items()]


def summarise(title, cases, limits, reference, largest, say, pair=None):
    if not cases:
        return
    say(f"-- {title or 'cases'}: {len(cases)} run{'s' if len(cases) != 1 else ''}")
    failed = [(label, failures(fig, limits)) for label, _, fig in cases]
    failed = [(label, why) for label, why in failed if why]
    for lim in limits:
        have = [(label, fig[lim.name]) for label, _, fig in cases if fig and lim.name in fig]
        if not have:
            continue
        label, worst = have[0]
        for other, x in have[1:]:
            if lim.worse(x, worst):
                label, worst = other, x
        change = ""
        if reference and lim.name in reference[1] and label != reference[0]:
            change = f", {worst - reference[1][lim.name]:+.4g} from {reference[0]}"
        state = "met" if lim.met(worst) else "FAILED"
        say(f"   {lim.name:14s} worst {worst:10.5g} at {label}{change}; limit {lim}: {state}")
    if failed:
        say(f"   {len(failed)} of {len(cases)} runs miss a limit:")
        for label, why in failed:
            say(f"     {label}: {', '.join(why)}")
    else:
        say("   every run meets every limit")
    swept = sorted((number(p[largest]), p[largest], fig) for _, p, fig in cases if largest in p) if largest else []
    if swept:
        best = None
        for _, text, fig in swept:
            why = failures(fig, limits)
            if why:
                first = f"at {largest} = {text}: {', '.join(why)}"
                break
            best = text
        else:
            first = "no swept value misses"
        say(f"   largest {largest} with every figure within its limit: {best if best is not None else 'none'}; "
            f"{first}")
    if pair:
        moves(cases, pair, say)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="meas.sweep", description=__doc__,
                                 epilog="Reads the printed runs of `signoff sim` on stdin and echoes them. "
                                        "After each section headed `== TITLE` it prints each limited "
                                        "figure's worst run and the runs that miss a limit.")
    ap.add_argument("--limit", type=Limit, action="append", default=[], metavar="NAME>=VALUE",
                    help="a figure's limit; repeat for each")
    ap.add_argument("--largest", metavar="PARAM", help="print the largest value of PARAM that meets every limit")
    ap.add_argument("--pair", metavar="PARAM",
                    help="print each figure's largest change between runs that differ only in PARAM")
    ap.add_argument("--values", metavar="CSV",
                    help="with --pair, read the runs from a signoff run's spec/values.csv, samples included, "
                         "instead of stdin")
    a = ap.parse_args(argv)
    if a.values:
        if not a.pair:
            ap.error("--values needs --pair")
        say = lambda s: print(s, flush=True)
        cases = read_values(a.values, a.pair)
        say(f"-- {a.values}: {len(cases)} runs")
        moves(cases, a.pair, say)
        return 0

    say = lambda s: print(s, flush=True)
    title, cases, reference = None, [], None
    for line in sys.stdin:
        line = line.rstrip("\n")
        if line.startswith("== "):
            summarise(title, cases, a.limit, reference, a.largest, say, a.pair)
            title, cases = line[3:], []
        say(line)
        if line.startswith("== "):
            continue
        case = parse_case(line)
        if case is None:
            continue
        cases.append(case)
        if reference is None and case[2] is not None:
            reference = (case[0], case[2])
    summarise(title, cases, a.limit, reference, a.largest, say, a.pair)
    return 0


if __name__ == "__main__":
    sys.exit(main())
