# Command line

import argparse
import shlex
import sys
from pathlib import Path

from . import ElskewError
from . import config, kit, liberty, patterns, pending, report, sis, spice


def _sample(cfg, name):
    sample = dict(config.sample(cfg, name))
    if "base" in sample:
        base = config.sample(cfg, sample["base"])
        sample = {**base, **sample}
    return sample


def _build(sample) -> Path:
    return Path(sample["build"])


def _cache() -> Path:
    return Path("build") / "cache"


def stage_patterns(cfg, args):
    sample = _sample(cfg, args.sample)
    extracted = []
    for corner in sample["corners"][:1]:
        for cell in sample["cells"]:
            found = patterns.extract(cfg, corner, cell)
            patterns.write_json(found, _build(sample) / "patterns" / f"{cell}.json")
            extracted.append(found)
            print(f"patterns: {cell}: {len(found.delay)} delay, {len(found.glitch)} glitch", flush=True)
    if args.report:
        Path(args.report).write_text(report.patterns_markdown(extracted))
        print(f"patterns: wrote {args.report}", flush=True)


def _characterise(cfg, sample) -> spice.Queue:
    """Run the sample's stages on one queue of decks over every cell and corner."""
    queue = spice.Queue(_build(sample), _cache())
    sis.queue_sample(queue, cfg, sample, _build(sample))
    queue.run()
    return queue


def _left_out(queue: spice.Queue) -> None:
    failed = queue.failed()
    if failed:
        raise ElskewError(f"{len(failed)} cells and corners failed and are left out:\n  "
                          + "\n  ".join(f"{cell} at {corner}: {reason}" for (corner, cell), reason in failed.items()))


def stage_sis(cfg, args):
    _left_out(_characterise(cfg, _sample(cfg, args.sample)))


def stage_liberty(cfg, args):
    sample = _sample(cfg, args.sample)
    command = f"elskew liberty --sample {args.sample}"
    for corner in sample["corners"]:
        for kind in args.kind:
            liberty.write(cfg, corner, sample["cells"], _build(sample), kind, command)


def stage_run(cfg, args):
    sample = _sample(cfg, args.sample)
    # start a fresh CPU ledger, so that elskew cpu speaks of this run alone
    (_build(sample) / "cpu.jsonl").unlink(missing_ok=True)
    stage_patterns(cfg, args)
    queue = _characterise(cfg, sample)

    # write each corner's libraries without the failed cells
    command = f"elskew liberty --sample {args.sample}"
    failed = queue.failed()
    for corner in sample["corners"]:
        left_out = {cell: reason for (where, cell), reason in failed.items() if where == corner}
        cells = [cell for cell in sample["cells"] if cell not in left_out]
        for kind in args.kind:
            if cells:
                liberty.write(cfg, corner, cells, _build(sample), kind, command, left_out)
                continue
            stale = liberty.library_path(_build(sample), corner, kind)
            stale.unlink(missing_ok=True)
            print(f"liberty: every cell failed at {corner}; no {stale.name} written", flush=True)
    _left_out(queue)


def stage_cpu(cfg, args):
    sample = _sample(cfg, args.sample)
    ledger = _build(sample) / "cpu.jsonl"
    summary = spice.summarise(ledger)
    if not summary:
        raise ElskewError(f"{ledger} holds no ngspice run")
    total = 0.0
    print(f"{'stage':<12} {'runs':>6} {'cached':>7} {'transients':>11} {'core-minutes':>13} {'s per transient':>16}")
    for stage, entry in summary.items():
        rate = entry["core_minutes"] * 60.0 / entry["points"] if entry["points"] else 0.0
        print(f"{stage:<12} {entry['runs']:>6} {entry['cached']:>7} {entry['points']:>11} "
              f"{entry['core_minutes']:>13.2f} {rate:>16.3f}")
        total += entry["core_minutes"]
    print(f"{'total':<12} {'':>6} {'':>7} {'':>11} {total:>13.2f}")
    # whole commands, every process they started: an upper bound on their ngspice time
    for path in sorted((_build(sample) / "time").glob("*.txt")):
        fields = path.read_text().split()
        try:
            minutes = (float(fields[-2]) + float(fields[-1])) / 60.0
        except (IndexError, ValueError):
            raise ElskewError(f"{path}: unparsed CPU time {path.read_text()!r}") from None
        print(f"{'make ' + path.stem:<38} {minutes:>13.2f}  (whole command, all its processes)")


def stage_pending(cfg, args):
    rows = pending.read(Path(args.file))
    print(f"{args.file}: {len(rows)} rows")
    for row in rows:
        print(f"  {row.key:<36} {row.reason}")
    wrong = pending.accuracy_rows(rows)
    if wrong:
        raise ElskewError("accuracy checks stand on the pending list, which no row may excuse: "
                          + ", ".join(f"{row.key} (line {row.line})" for row in wrong))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="elskew", description="MIS characterisation of sky130_fd_sc_hd cells")
    parser.add_argument("--config", default=None, help="configuration file (default: elskew.toml)")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, function, text in (
        ("patterns", stage_patterns, "extract MIS delay and glitch patterns"),
        ("sis", stage_sis, "characterise single-input switching"),
        ("liberty", stage_liberty, "write the Liberty files"),
        ("run", stage_run, "run every stage in order"),
        ("cpu", stage_cpu, "print the core-minutes ngspice spent per stage"),
        ("pending", stage_pending, "print the pending list and refuse rows on accuracy checks"),
    ):
        command = commands.add_parser(name, help=text)
        command.add_argument("--sample", default="full", help="sample of elskew.toml (default: full)")
        command.set_defaults(function=function)
        if name in ("patterns", "run"):
            command.add_argument("--report", default=None, help="write the patterns report here")
        if name == "pending":
            command.add_argument("--file", default="signoff/pending", help="pending list")
        if name in ("liberty", "run"):
            command.add_argument("--kind", nargs="+", default=["max"], choices=["max", "min"])
    args = parser.parse_args(argv)
    try:
        cfg = config.load(args.config)
        args.function(cfg, args)
    except ElskewError as error:
        print(f"elskew: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
