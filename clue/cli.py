"""The clue command."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

from clue.crosscheck import CrosscheckError
from clue.design import DesignError
from clue.devices.sweep import SweepError
from clue.devices.tables import TableError
from clue.layout.check import LayoutCheckError
from clue.layout.geometry import LayoutError
from clue.layout.plan import PlanError
from clue.montecarlo import MonteCarloError
from clue.sizing.targets import SizingError
from clue.spice import SpiceError
from clue.views.datasheet import DatasheetError
from clue.views.model import ModelError

ROOT = Path(__file__).resolve().parents[1]


def netlist(args):
    from clue.netlist import jinja_neuron, jinja_ota

    if args.neuron:
        block, option, source, template = "neuron", "--neuron", args.neuron, jinja_neuron
    else:
        block, option, source, template = "ota", "--design", args.design, jinja_ota
    out = args.out or f"build/{block}/{block}.spice"
    python = ROOT / ".venv-hdl21" / "bin" / "python"
    if args.writer == "jinja" or (args.writer == "auto" and not python.exists()):
        if args.writer == "auto":
            print("clue netlist: .venv-hdl21 is absent, so the netlist comes from the Jinja2 template, "
                  "the fallback; `make venv-hdl21` makes the venv")
        path = template.write(source, out)
        print(f"clue netlist: wrote {path} from the Jinja2 template")
        return 0
    if not python.exists():
        raise DesignError(f"{python} is missing; `make venv-hdl21` makes it")
    # Hdl21 pins its own pydantic, so it runs in its own venv
    result = subprocess.run([str(python), "-m", f"clue.netlist.hdl21_{block}", option, source, "--out", out],
                            env={**os.environ, "PYTHONPATH": str(ROOT)}, capture_output=True, text=True)
    print(result.stdout.strip(), file=sys.stdout)
    if result.returncode != 0:
        raise DesignError(f"the Hdl21 netlist failed: {result.stderr.strip()}")
    print(f"clue netlist: wrote {out} with Hdl21")
    return 0


def layout(args):
    from clue.layout import ota

    script, declaration = ota.write(args.design, args.out, args.declared)
    print(f"clue layout: wrote {script} and {declaration}")


def sweep(args):
    from clue.devices import sweep as device_sweep

    corners = None
    if args.corner:
        known = {corner.name: corner for corner in device_sweep.all_corners()}
        unknown = [name for name in args.corner if name not in known]
        if unknown:
            raise device_sweep.SweepError(f"unknown corner {', '.join(unknown)}; names look like nfet_tt_m40c")
        corners = [known[name] for name in args.corner]
    device_sweep.run(args.out, jobs=args.jobs, corners=corners)


def table_slice(args):
    from clue.devices import tables

    table = tables.load(args.table)
    command = " ".join(["clue", "slice"] + args.words)
    tables.write_slice(table, args.out, args.l, args.vsb, args.vds, args.vgs, command)
    print(f"clue slice: wrote {args.out}")


def devices_doc(args):
    from clue.devices import report

    path = report.write(args.tables, args.out, args.plots)
    print(f"clue devices-doc: wrote {path} and its plots in {args.plots}")


def size(args):
    from clue.sizing import run as sizing

    written = sizing.size(args.targets, args.tables, args.out, args.square_law, args.neuron)
    print(f"clue size: wrote {', '.join(str(path) for path in written[:-1])} and {written[-1]}")


def check_prediction(args):
    from clue.sizing import study

    return study.run(args.targets, args.tables, args.out, args.misses, args.doc)


def sizing_study(args):
    from clue.sizing import sizing_study as study

    return study.run(args.cases, args.tables, args.out, args.doc, args.jobs)


def check_slewing(args):
    from clue.sizing import slewing

    return slewing.run(args.design, args.out)


def check_offset(args):
    from clue.sizing import offset

    return offset.check(args.design, args.tables, args.targets, args.out, args.samples)


def crosscheck(args):
    from clue import crosscheck as check

    return check.run(args.folder, args.design, args.targets, args.out)


def check_layout(args):
    from clue.layout import check

    return check.run(args.gds, args.design, args.cell)


def mc_summary(args):
    from clue import montecarlo

    return montecarlo.run(args.folder, args.corner, args.samples, samples=args.csv)


def symbol(args):
    from clue.views import symbol as ota_symbol

    path = ota_symbol.write(args.out)
    print(f"clue symbol: wrote {path}")


def datasheet(args):
    from clue.views import datasheet as sheet

    command = " ".join(["clue", "datasheet"] + args.words)
    return sheet.write(args.folder, args.design, args.config, args.out, args.plots, args.samples, args.light,
                       args.runs, args.jobs or len(os.sched_getaffinity(0)), command)


def light_loads(args):
    from clue.views import datasheet as sheet

    print(f"clue light-loads: wrote {sheet.write_light(args.values, args.out)}")


# The defaults of the model commands for the 3 pF OTA and, with --neuron, for the neuron's OTA
MODEL_DEFAULTS = {
    False: {"folder": "build/signoff/ota", "design": "design/ota.toml", "targets": "design/ota_targets.toml",
            "samples": "doc/datasheet/offset_500.csv", "out": "views/ota.va", "op": "build/model/op"},
    True: {"folder": "build/model-neuron/schematic", "design": "design/ota_neuron.toml",
           "targets": "design/neuron_targets.toml", "out": "views/ota_neuron.va", "op": "build/model-neuron/op"},
}
CHECK_DEFAULTS = {
    False: {"folder": "build/signoff/ota", "model": "views/ota.va", "osdi": "build/views/ota.osdi",
            "out": "build/model-check", "design": "design/ota.toml", "targets": "design/ota_targets.toml",
            "samples": "doc/datasheet/offset_500.csv"},
    True: {"model": "views/ota_neuron.va", "osdi": "build/views/ota_neuron.osdi", "out": "build/model-neuron-check",
           "design": "design/ota_neuron.toml", "targets": "design/neuron_targets.toml"},
}


def with_defaults(args, defaults):
    """Fill the options left out from the defaults of the OTA chosen; one that the OTA does not use fails."""
    chosen = defaults[args.neuron]
    for name in {key for table in defaults.values() for key in table}:
        if getattr(args, name) is None:
            setattr(args, name, chosen.get(name))
        elif name not in chosen:
            raise ModelError(f"--{'run' if name == 'folder' else name} is for the 3 pF OTA, not with --neuron")
    return args


def model(args):
    from clue.views import model as behavioural
    from clue.views import model_check

    args = with_defaults(args, MODEL_DEFAULTS)
    if not args.neuron:
        behavioural.write(args.folder, args.design, args.targets, args.tables, args.samples, args.out, args.op)
        return 0
    out, found, _ = model_check.write_neuron(args.design, args.targets, args.tables, args.out, args.folder, args.op,
                                             args.jobs or len(os.sched_getaffinity(0)))
    for parameter in found:
        print(f"  {parameter.name} = {parameter.value:.6g} {parameter.unit}: {parameter.source}")
    print(f"clue model: wrote {out}")
    return 0


def check_model(args):
    from clue.views import model_check

    args = with_defaults(args, CHECK_DEFAULTS)
    jobs = args.jobs or len(os.sched_getaffinity(0))
    if args.neuron:
        if args.study:
            raise ModelError("--study is for the 3 pF OTA, not with --neuron")
        return model_check.run_neuron(args.model, args.osdi, args.out, args.design, args.targets, args.tables, jobs)
    return model_check.run(args.folder, args.model, args.osdi, args.out, args.design, args.targets, args.tables,
                           args.samples, jobs, args.study)


def neuron_study(args):
    from clue import neuron_study as study

    if args.short:
        conditions, currents, samples = [study.TYPICAL], study.SHORT_CURRENTS_NA, 0
    else:
        conditions = args.corner or [condition.name for condition in study.GRID]
        currents, samples = args.currents or study.CURRENTS_NA, args.samples
    return study.run(args.out, args.plot, args.netlist, args.design, args.targets, args.bench,
                     [study.condition_named(name) for name in conditions], currents, samples, args.jobs,
                     args.finer, args.ota_model, args.osdi)


def build_parser():
    parser = argparse.ArgumentParser(prog="clue", description="Size, netlist and lay out analog cells on SKY130.")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("netlist", help="write the OTA or the neuron netlist from its design file")
    sources = command.add_mutually_exclusive_group()
    sources.add_argument("--design", default="design/ota.toml", help="OTA design file to read")
    sources.add_argument("--neuron", help="neuron design file to read, such as design/neuron.toml")
    command.add_argument("--out", help="netlist to write (default: build/ota/ota.spice or build/neuron/neuron.spice)")
    command.add_argument("--writer", choices=("auto", "hdl21", "jinja"), default="auto",
                         help="Hdl21 when .venv-hdl21 is there, else the Jinja2 template (auto)")
    command.set_defaults(run=netlist)

    command = commands.add_parser("layout", help="write the OTA layout script for batch Magic")
    command.add_argument("--design", default="design/ota.toml",
                         help="design file with the sizes and the [layout] table")
    command.add_argument("--out", default="build/ota/ota.tcl", help="batch Magic script to write")
    command.add_argument("--declared", default="build/ota/ota.layout.json",
                         help="JSON declaration of the rings and dummies drawn")
    command.set_defaults(run=layout)

    command = commands.add_parser("sweep", help="sweep both 5 V devices over process and temperature")
    command.add_argument("--out", default="build/tables", help="folder for the tables")
    command.add_argument("--jobs", type=int,
                         help="ngspice runs at once (default: one per core that this process may run on)")
    command.add_argument("--corner", nargs="+", help="only these runs, such as nfet_tt_27c")
    command.set_defaults(run=sweep)

    command = commands.add_parser("slice", help="write part of a sweep table for the unit tests")
    command.add_argument("--table", required=True, help="sweep table to cut from")
    command.add_argument("--l", type=float, required=True, help="channel length, um")
    command.add_argument("--vsb", type=float, nargs="+", required=True, help="source-bulk voltages to keep, V")
    command.add_argument("--vds", type=float, nargs="+", required=True, help="drain-source voltages to keep, V")
    command.add_argument("--vgs", type=float, nargs=2, required=True, metavar=("FROM", "TO"),
                         help="range of gate-source voltage to keep, V")
    command.add_argument("--out", required=True, help="CSV file to write")
    command.set_defaults(run=table_slice)

    command = commands.add_parser("devices-doc", help="write doc/devices.md and its plots from the sweep tables")
    command.add_argument("--tables", default="build/tables", help="folder of the sweep tables")
    command.add_argument("--out", default="doc/devices.md", help="Markdown page to write")
    command.add_argument("--plots", default="doc/devices", help="folder for the gm/ID plots")
    command.set_defaults(run=devices_doc)

    command = commands.add_parser("size", help="size the OTA by the eight steps and the gm/ID correction")
    command.add_argument("--targets", default="design/ota_targets.toml",
                         help="sizing targets: slew, load, bandwidth, ranges and the floorplan")
    command.add_argument("--tables", default="build/tables", help="folder of the sweep tables")
    command.add_argument("--out", default="design/ota.toml", help="design file to write")
    command.add_argument("--square-law", default="build/sizing/square_law.toml",
                         help="where to write the square-law sizes, before the gm/ID correction")
    command.add_argument("--neuron", help="with targets that hold [neuron], the neuron's design file to write")
    command.set_defaults(run=size)

    command = commands.add_parser("check-prediction", help="both sizings against the ngspice operating point at tt")
    command.add_argument("--targets", default="design/ota_targets.toml", help="sizing targets")
    command.add_argument("--tables", default="build/tables", help="folder of the sweep tables")
    command.add_argument("--out", default="build/prediction", help="folder for the runs")
    command.add_argument("--misses", default="tests/cases/prediction_misses.txt",
                         help="list of known misses, each with its reason")
    command.add_argument("--doc", default="build/prediction/prediction.md", help="Markdown study to write")
    command.set_defaults(run=check_prediction)

    command = commands.add_parser("sizing-study", help="size and simulate a grid of targets at three corners")
    command.add_argument("--cases", default="tests/cases/targets", help="folder of the target files")
    command.add_argument("--tables", default="build/tables", help="folder of the sweep tables")
    command.add_argument("--out", default="build/sizing-study", help="folder for the designs and runs")
    command.add_argument("--doc", default="doc/sizing-study.md", help="Markdown study to write")
    command.add_argument("--jobs", type=int,
                         help="ngspice runs at once (default: one per core that this process may run on)")
    command.set_defaults(run=sizing_study)

    command = commands.add_parser("check-slewing", help="I6 and I7 while the follower slews, at three corners")
    command.add_argument("--design", default="design/ota.toml", help="design file to check")
    command.add_argument("--out", default="build/slewing", help="folder for the runs")
    command.set_defaults(run=check_slewing)

    command = commands.add_parser("check-offset", help="the offset budget against a Monte Carlo run of the schematic")
    command.add_argument("--design", default="design/ota.toml", help="design file to check")
    command.add_argument("--targets", default="design/ota_targets.toml", help="sizing targets")
    command.add_argument("--tables", default="build/tables", help="folder of the sweep tables")
    command.add_argument("--out", default="build/offset", help="folder for the runs")
    command.add_argument("--samples", type=int, default=200, help="mismatch samples to run")
    command.set_defaults(run=check_offset)

    command = commands.add_parser("crosscheck", help="the extracted slew and UGB against I3/CL and a small step")
    command.add_argument("--folder", default="build/signoff/ota", help="the sign-off run to read")
    command.add_argument("--design", default="design/ota.toml", help="design file of the OTA")
    command.add_argument("--targets", default="design/ota_targets.toml", help="sizing targets, for the load")
    command.add_argument("--out", default="build/crosscheck", help="folder for the operating point")
    command.set_defaults(run=crosscheck)

    command = commands.add_parser("check-layout", help="every guard ring and dummy of the GDS against the floorplan")
    command.add_argument("--gds", default="build/ota/ota.gds", help="GDS file to check")
    command.add_argument("--design", default="design/ota.toml", help="the design file with the [layout] table")
    command.add_argument("--cell", default="ota", help="the top cell")
    command.set_defaults(run=check_layout)

    command = commands.add_parser("mc-summary", help="sigma, worst sample and share within 3 mV of an offset run")
    command.add_argument("--folder", default="build/signoff/ota.sim.offset/spec", help="the spec folder of the run")
    command.add_argument("--corner", default="tt_3v3_27c", help="corner of the run")
    command.add_argument("--samples", type=int, default=500, help="samples that the run must hold")
    command.add_argument("--csv", help="CSV file to write the offset of each sample to, once the run holds")
    command.set_defaults(run=mc_summary)

    command = commands.add_parser("symbol", help="write the OTA's xschem symbol from the ports of the design")
    command.add_argument("--out", default="views/ota.sym", help="symbol file to write")
    command.set_defaults(run=symbol)

    command = commands.add_parser("datasheet", help="write the OTA's datasheet and its plots from a sign-off run")
    command.add_argument("--run", dest="folder", default="build/signoff/ota",
                         help="folder of the last whole sign-off run, with report.json and spec/")
    command.add_argument("--design", default="design/ota.toml", help="design file, for the least load and IBIAS")
    command.add_argument("--config", default="signoff/ota.toml",
                         help="sign-off configuration, whose included limits file gives the rows and corners")
    command.add_argument("--out", default="doc/datasheet.md", help="Markdown page to write")
    command.add_argument("--plots", default="doc/datasheet", help="folder for the plots")
    command.add_argument("--samples", default="doc/datasheet/offset_500.csv",
                         help="offset of each Monte Carlo sample, as `make mc500` writes it")
    command.add_argument("--light", default="doc/datasheet/light_loads.csv",
                         help="UGB and phase margin at light loads, as `make light-loads` writes it")
    command.add_argument("--runs", default="build/datasheet/runs", help="folder for the ac and step runs")
    command.add_argument("--jobs", type=int,
                         help="ngspice runs at once (default: one per core that this process may run on)")
    command.set_defaults(run=datasheet)

    command = commands.add_parser("light-loads", help="the light-load CSV from a `signoff sim` run of the ac bench")
    command.add_argument("--values", default="build/light-loads/spec/values.csv",
                         help="spec/values.csv of the run, swept over cload")
    command.add_argument("--out", default="doc/datasheet/light_loads.csv", help="CSV file to write")
    command.set_defaults(run=light_loads)

    command = commands.add_parser("model", help="write the OTA's Verilog-A model from a sign-off run and the schematic")
    command.add_argument("--neuron", action="store_true",
                         help="the neuron's OTA, from its own schematic runs at the neuron's load")
    command.add_argument("--run", dest="folder",
                         help="folder of the sign-off run, with report.json and spec/values.csv (default "
                              "build/signoff/ota); with --neuron, the folder to run the schematic in (default "
                              "build/model-neuron/schematic)")
    command.add_argument("--design", help="design file, for the operating point (default design/ota.toml, with "
                                          "--neuron design/ota_neuron.toml)")
    command.add_argument("--targets", help="sizing targets, for the poles (default design/ota_targets.toml, with "
                                           "--neuron design/neuron_targets.toml, also for the neuron's load)")
    command.add_argument("--tables", default="build/tables", help="folder of the sweep tables, for the poles")
    command.add_argument("--samples", help="offset of each Monte Carlo sample of the extracted netlist, for the "
                                           "mean offset (default doc/datasheet/offset_500.csv; not with --neuron)")
    command.add_argument("--out", help="Verilog-A file to write (default views/ota.va, with --neuron "
                                       "views/ota_neuron.va)")
    command.add_argument("--op", help="folder for the operating point (default build/model/op, with --neuron "
                                      "build/model-neuron/op)")
    command.add_argument("--jobs", type=int,
                         help="ngspice runs at once with --neuron (default: one per core that this process may run on)")
    command.set_defaults(run=model)

    command = commands.add_parser("check-model", help="the Verilog-A model against the extracted netlist at tt")
    command.add_argument("--neuron", action="store_true",
                         help="the neuron's OTA, against its schematic at the neuron's load")
    command.add_argument("--run", dest="folder",
                         help="folder of the sign-off run, whose ac and step decks are run again (default "
                              "build/signoff/ota; not with --neuron, which runs the schematic in --out)")
    command.add_argument("--model", help="Verilog-A model to check (default views/ota.va, with --neuron "
                                         "views/ota_neuron.va)")
    command.add_argument("--osdi", help="where OpenVAF writes the compiled model (default build/views/ota.osdi, "
                                        "with --neuron build/views/ota_neuron.osdi and its wrapper beside it)")
    command.add_argument("--out", help="folder for the runs (default build/model-check, with --neuron "
                                       "build/model-neuron-check)")
    command.add_argument("--design", help="design file, for the operating point (default design/ota.toml, with "
                                          "--neuron design/ota_neuron.toml)")
    command.add_argument("--targets", help="sizing targets, for the poles (default design/ota_targets.toml, with "
                                           "--neuron design/neuron_targets.toml)")
    command.add_argument("--tables", default="build/tables", help="folder of the sweep tables, for the poles")
    command.add_argument("--samples", help="offset of each Monte Carlo sample of the extracted netlist, for the "
                                           "mean offset (default doc/datasheet/offset_500.csv; not with --neuron)")
    command.add_argument("--study", nargs="+", default=[], metavar="CORNER",
                         help="corners of the sign-off run to print the same table at, not judged")
    command.add_argument("--jobs", type=int,
                         help="ngspice runs at once (default: one per core that this process may run on)")
    command.set_defaults(run=check_model)

    command = commands.add_parser("neuron-study", help="the neuron's spike rate against input current over "
                                  "process, temperature and supply")
    command.add_argument("--out", default="build/neuron-study", help="folder for the runs and the CSV files")
    command.add_argument("--plot", default="doc/neuron/rate.png", help="plot of the rate to write")
    command.add_argument("--netlist", default="build/neuron/neuron.spice", help="the neuron's netlist")
    command.add_argument("--design", default="design/neuron.toml", help="the neuron's design file")
    command.add_argument("--targets", default="design/neuron_targets.toml",
                         help="the neuron's sizing targets, for the reset time")
    command.add_argument("--bench", default="benches/lif.sp", help="bench whose circuit drives the neuron")
    command.add_argument("--short", action="store_true",
                         help="three currents at tt_3v3_27c only, without mismatch samples")
    command.add_argument("--corner", nargs="+", metavar="NAME", help="only these conditions, such as tt_3v3_27c")
    command.add_argument("--currents", nargs="+", type=float, metavar="NA", help="only these input currents, nA")
    command.add_argument("--samples", type=int, default=30,
                         help="mismatch samples at 1 nA and 100 nA, tt_3v3_27c (0 for none)")
    command.add_argument("--finer", type=int, default=1, help="divide every time step by this factor")
    command.add_argument("--ota-model", help="netlist whose ota_neuron subcircuit takes the place of the neuron's")
    command.add_argument("--osdi", nargs="+", default=[], metavar="FILE",
                         help="compiled Verilog-A models to load with pre_osdi, for --ota-model")
    command.add_argument("--jobs", type=int,
                         help="ngspice runs at once (default: one per core that this process may run on)")
    command.set_defaults(run=neuron_study)

    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    args.words = list(argv if argv is not None else sys.argv[1:])[1:]
    try:
        status = args.run(args)
    except (DesignError, SweepError, TableError, SizingError, SpiceError, CrosscheckError,
            MonteCarloError, PlanError, LayoutCheckError, LayoutError, DatasheetError, ModelError) as error:
        print(f"clue {args.command}: {error}", file=sys.stderr)
        return 2
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
