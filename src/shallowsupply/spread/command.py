import os
from pathlib import Path

from . import SpreadError, formula, plots, prune, report, validate
from .folder import open_folder


def judge(path, build, jobs, run):
    validation = validate.validate(path, build, jobs)
    folder = validation.folder
    report.write_errors(folder.spread / "errors.csv", validation.arc_edges)
    pruned = prune.apply(validation)
    (folder.spread / "report.md").write_text(report.markdown(validation, pruned))
    plots.error_histograms(folder, run)
    return validation, pruned


def run_name(args):
    if args.run_name:
        return args.run_name
    revision = report.commit()
    return f"the run of commit {revision}" if revision else "a run whose commit was not found"


def command(args):
    paths = [Path(each) for each in args.folders]
    if not paths:
        raise SpreadError("no folder given")
    run = run_name(args)
    held = []
    for path in paths:
        reason = open_folder(path).scale.get("corner_out")
        if reason:
            # a corner that the leave-one-out gate left out has no library to run
            print(f"{path}: not validated, because {reason}, so the corner is left out")
            continue
        held.append(path)
        if args.vs_spice:
            validation, pruned = judge(path, args.build, args.jobs, run)
            judged = validation.verdicts
            state = f"corner left out ({', '.join(pruned.corner_out)} missed)" if pruned.corner_out else str(pruned.written)
            print(f"{path}: {sum(judged.values())} of {len(judged)} arcs and edges kept, {state}")
        else:
            for written in plots.error_histograms(open_folder(path), run):
                print(written)

    # plots across folders go beside them
    paths = held
    if not paths:
        return 0
    common = Path(os.path.commonpath([path.resolve() for path in paths])) / "spread"
    print(plots.spread_flavours(paths, common / "spread_flavours.png", run))
    by_flavour = {}
    for path in paths:
        by_flavour.setdefault(open_folder(path).flavour, []).append(path)
    for flavour, group in by_flavour.items():
        print(plots.delay_split(group, common / f"delay_split_{flavour}.png", run))
        corners = {open_folder(path).corner for path in group}
        if len(corners) != 1:
            raise SpreadError(f"the {flavour} folders are of corners {', '.join(sorted(corners))}")
        table, unseen = formula.errors(args.build, flavour, corners.pop(), group)
        target = common / f"formula_{flavour}.md"
        target.write_text(formula.markdown(table, unseen, flavour, run))
        print(target)

    # delays across flavours at equal alpha
    if len(by_flavour) > 1:
        rows = plots.delay_table(paths, args.build)
        print(plots.delay_spread(rows, common / "delay_flavours.png", run))
        (common / "delay_flavours.md").write_text(plots.delay_spread_markdown(rows, run))
        print(common / "delay_flavours.md")
    return 0
