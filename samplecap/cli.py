import argparse
import os
import sys
import time

from samplecap import build
from samplecap import corners
from samplecap.models import holdout
from samplecap.pad import steps
from samplecap.pad import table
from samplecap.errors import ProjectError
from samplecap.engine.ngspice import NgspiceError


def command_steps(arguments):
    context = build.Context(arguments.corner, arguments.jobs)
    entries, worst, cost, chosen, failures = steps.step_table(context)
    command = f"samplecap steps --corner {arguments.corner}"
    text = steps.render(entries, worst, cost, chosen, failures, command, context.view,
                        context.measurement_version)
    path = os.path.join(build.ROOT, "doc", "step_table.rst")
    with open(path, "w") as handle:
        handle.write(text)
    for (method, step), error in sorted(worst.items()):
        print(f"step {step:g} ps {method}: worst {100 * error:.3f} percent")
    print(f"chosen: {chosen}")
    return 0 if chosen else 1


def command_holdout(arguments):
    text = holdout.render(holdout.draw())
    with open(holdout.HOLDOUT_FILE, "w") as handle:
        handle.write(text)
    print(f"wrote {holdout.HOLDOUT_FILE}")
    return 0


def command_build(arguments):
    started = time.monotonic()
    if arguments.views:
        if arguments.fresh:
            print("--fresh goes with the process build only", file=sys.stderr)
            return 2
        return command_views(arguments, started)
    if arguments.ci and arguments.fresh:
        print("--fresh does not go with --ci, which reruns only its fixed sample", file=sys.stderr)
        return 2
    # tt first, because ss and ff stand on its surrogates
    processes = corners.PROCESSES if arguments.process == "all" else (arguments.process,)
    for process in processes:
        # the process's first corner names the models; every corner of the process is written
        corner_name = corners.process_corners(process)[0].name
        context = build.Context(corner_name, arguments.jobs)
        generator = f"samplecap build --process {process}"
        if arguments.ci:
            build.ci_process_build(context, generator)
            continue
        table_path, libraries = build.process_build(context, generator, fresh=arguments.fresh)
        print(f"table: {table_path}")
        for corner_name, path in libraries.items():
            print(f"liberty: {path}")
    # the whole job also characterises the driver cells
    if arguments.process == "all" and not arguments.ci:
        code = command_build_cells(argparse.Namespace(corner=None, jobs=arguments.jobs, ci=False))
        if code:
            return code
    print(f"build took {time.monotonic() - started:.0f} s")
    return 0


def command_views(arguments, started):
    context = build.Context(arguments.corner, arguments.jobs)
    table_path, header, rows = build.views_build(context)
    print(f"table: {table_path}")
    for pin, curve, left, right, measured, predicted in build.interval_misses(header, rows):
        print(f"interval miss: {pin} {curve} {left:g}-{right:g} ns: "
              f"measured {measured:.4f} fF, interpolated {predicted:.4f} fF")
    side = [row for row in table.view_rows(rows) if row["role"] == "side"]
    for row in side:
        if row["status"] == "ok":
            print(f"side state {row['pin']} {row['state']} {row['tr_ns']:g} ns: "
                  f"C_rise {row['c_rise']:.4f} fF, C_fall {row['c_fall']:.4f} fF")
        else:
            print(f"side state {row['pin']} {row['state']} {row['tr_ns']:g} ns: failed: {row['message']}")
    print(f"build took {time.monotonic() - started:.0f} s")
    return 0


def command_cost(arguments):
    from samplecap.pad import cost
    return cost.main(arguments.corner, arguments.stage)


def command_report(arguments):
    from samplecap import report
    if arguments.plane:
        process = corners.corner(arguments.corner).process
        context = build.Context(corners.process_corners(process)[0].name, arguments.jobs)
        command = f"samplecap report --corner {arguments.corner} --plane {arguments.plane}"
        print(f"wrote {report.write_plane(process, arguments.plane, command, context)}")
        return 0
    if not (arguments.surrogate or arguments.plots):
        command = f"samplecap report --corner {arguments.corner}"
        print(f"wrote {report.write_results(arguments.corner, command)}")
        return 0
    process = corners.corner(arguments.corner).process
    build_dir = os.path.join(build.ROOT, "build")
    if arguments.surrogate:
        command = f"samplecap report --corner {arguments.corner} --surrogate"
        print(f"wrote {report.write_surrogate(process, command, build_dir)}")
    if arguments.plots:
        paths = report.write_plots(process, build_dir)
        print(f"wrote {len(paths)} plots under {os.path.dirname(paths[0])}")
    return 0


def command_check(arguments):
    from samplecap.checks import pad as checks
    options = {}
    if arguments.fresh:
        if arguments.name != "unseen":
            print("--fresh goes with the unseen check only", file=sys.stderr)
            return 2
        options["fresh"] = True
    context = build.Context(arguments.corner, arguments.jobs)
    return checks.run_check(arguments.name, context, **options)


def command_delays(arguments):
    from samplecap.pad import delays
    command = "samplecap delays " + " ".join(f"--corner {name}" for name in arguments.corner)
    return delays.main(arguments.corner, command)


def command_build_cells(arguments):
    from samplecap.cells import build as cells_build
    started = time.monotonic()
    results = cells_build.build(arguments.corner or cells_build.CORNERS, jobs=arguments.jobs)
    code = cells_build.report(results, compare=arguments.ci)
    if set(results) == set(cells_build.CORNERS):
        print(f"wrote {cells_build.write_results(results)}")
    print(f"build took {time.monotonic() - started:.0f} s")
    return code


def main(argv=None):
    try:
        return dispatch(argv)
    except ProjectError as error:
        from samplecap.checks.pad import CheckFailed
        print(f"samplecap: {error}", file=sys.stdout if isinstance(error, CheckFailed) else sys.stderr)
        return 1
    except NgspiceError as error:
        print(f"samplecap: ngspice: {error}", file=sys.stderr)
        return 1


def dispatch(argv=None):
    parser = argparse.ArgumentParser(prog="samplecap")
    commands = parser.add_subparsers(dest="command", required=True)

    def add(name, function, help_text):
        sub = commands.add_parser(name, help=help_text)
        sub.add_argument("--corner", default="tt_025C_1v80", choices=sorted(corners.CORNERS))
        sub.add_argument("--jobs", type=int, default=os.cpu_count() or 1,
                         help="worker processes (default: the core count)")
        sub.set_defaults(function=function)
        return sub

    sub = add("build", command_build, "characterise the pad pins over the sweep box and write "
              "the Liberty of every corner of the process")
    sub.add_argument("--process", default="all", choices=["all", *corners.PROCESSES],
                     help="one process, or all of them with tt first (the default)")
    sub.add_argument("--ci", action="store_true",
                     help="check the committed table, rerun its fixed sample, refit the surrogates "
                          "and write the Liberty from them")
    sub.add_argument("--views", action="store_true",
                     help="the direct runs of every netlist view at --corner, for the report")
    sub.add_argument("--fresh", action="store_true",
                     help="measure every run again, even where the committed table was made by "
                          "the current netlist, decks and measurement code")
    add("steps", command_steps, "measure the time-step table")
    add("holdout", command_holdout, "draw the surrogate and Liberty hold-out points (seed 11)")
    sub = add("cost", command_cost, "time one OUT and one PAD run of each view, then signoff")
    sub.add_argument("--stage", choices=["engine", "signoff", "page"], required=True,
                     help="engine: our runs, stored under build/; signoff: signoff's runs and the "
                          "page; page: the page from both")
    sub = add("report", command_report, "write doc/results_CORNER.rst from the views table, or "
              "with --surrogate or --plots the surrogate page or plots of the corner's process")
    sub.add_argument("--surrogate", action="store_true",
                     help="write doc/surrogate_PROCESS.rst from the sweep table, the fitted models "
                          "and the Liberty of every corner")
    sub.add_argument("--plane", metavar="PIN",
                     help="run PIN on a VCCD by transition plane at 25 C and write "
                          "doc/plane_PROCESS_PIN.rst against its surrogate")
    sub.add_argument("--plots", action="store_true",
                     help="write one PNG per pin of the surrogates and the runs under "
                          "build/plots/PROCESS")
    sub = add("check", command_check, "run one check; exits non-zero when it misses")
    sub.add_argument("name", choices=["unseen", "order", "values", "reproduce", "pad-deck", "kit",
                                      "alter"])
    sub.add_argument("--fresh", action="store_true",
                     help="unseen: also rerun a fixed subset of the hold-out points afresh")
    sub = commands.add_parser("build-cells", help="characterise the hd driver cells at every corner "
                              "and write build/lib/CORNER/samplecap_hd.lib, checked at the hold-out points")
    sub.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                     help="worker processes (default: the cores that this process may run on)")
    sub.add_argument("--ci", action="store_true",
                     help="also compare each corner's Liberty with the committed one, entry by entry")
    sub.add_argument("--corner", action="append", choices=sorted(corners.CORNERS),
                     help="build only this corner (again for more); default: every corner")
    sub.set_defaults(function=command_build_cells)
    sub = commands.add_parser("delays", help="measure OUT to PAD and INP_DIS to IN on the pad, "
                              "two corners at a time, and write doc/pad_delays.rst")
    sub.add_argument("--corner", action="append", required=True, choices=sorted(corners.CORNERS))
    sub.set_defaults(function=command_delays)
    arguments = parser.parse_args(argv)
    return arguments.function(arguments)


if __name__ == "__main__":
    sys.exit(main())
