import argparse
import contextlib
import signal
import sys

from . import calibration, kit, plan, layout, lut, netlist, ngspice, pending, restore, runtime, switches, table
from .config import PlanError

STOP_SIGNALS = (signal.SIGINT, signal.SIGTERM)
SIGNAL_EXIT_BASE = 128


class Stopped(BaseException):
    def __init__(self, number):
        super().__init__(signal.Signals(number).name)
        self.number = number


@contextlib.contextmanager
def stopping_on_signals():
    """SIGINT and SIGTERM raise Stopped in the main thread, whatever disposition the process inherited.

    A job started in the background of a non-interactive shell inherits SIGINT ignored, and SIGTERM would end
    the process at once and leave its ngspice runs behind. A second signal is ignored, so that the stop of the
    first one kills every run before the command exits."""
    fired = []

    def handler(number, frame):
        if not fired:
            fired.append(number)
            raise Stopped(number)

    previous = {number: signal.signal(number, handler) for number in STOP_SIGNALS}
    try:
        yield
    finally:
        for number, disposition in previous.items():
            signal.signal(number, signal.SIG_DFL if disposition is None else disposition)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bocage-gmid")
    commands = parser.add_subparsers(dest="command", required=True)

    cells = commands.add_parser("netlists", help="render cell netlists from the sizes")
    cells.add_argument("--sizes", default="design/sizes.json")
    cells.add_argument("--templates", default="templates")
    cells.add_argument("--out", default="build/cells")

    drawn = commands.add_parser("layout", help="draw cell layouts in Magic from the sizes")
    drawn.add_argument("cells", nargs="+")
    drawn.add_argument("--sizes", default="design/sizes.json")
    drawn.add_argument("--out", default="build/layout")

    tables = commands.add_parser("lut", help="sweep the lookup tables in ngspice")
    tables.add_argument("--config", default="design/luts.toml")
    tables.add_argument("--out", default="build/luts")
    tables.add_argument("--work", default="build/luts/work")
    tables.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: the cores)")
    tables.add_argument("--corner", action="append", help="only this corner (repeatable)")
    tables.add_argument("--device", action="append", help="only this device (repeatable)")

    plots = commands.add_parser("lut-plots", help="plot the tables of one corner")
    plots.add_argument("--config", default="design/luts.toml")
    plots.add_argument("--luts", default="build/luts")
    plots.add_argument("--corner", default="tt")

    checks = commands.add_parser("check", help="physics checks of the lookup tables")
    checks.add_argument("--config", default="design/luts.toml")
    checks.add_argument("--luts", default="build/luts")
    checks.add_argument("--synthetic", default="tests/cases/lut_gamma_0p2.npz")
    checks.add_argument("--report", default="build/reports/lut_checks.md")
    checks.add_argument("--pending", default="signoff/pending")

    calibrated = commands.add_parser("calibrate", help="hold the CSA equations against ngspice")
    calibrated.add_argument("--config", default="design/calibration.toml")
    calibrated.add_argument("--luts", default="build/luts")
    calibrated.add_argument("--work", default="build/calibration")
    calibrated.add_argument("--report", default="build/reports/calibration.md")
    calibrated.add_argument("--csv", default="build/reports/calibration.csv")
    calibrated.add_argument("--pending", default="signoff/pending")
    calibrated.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: the cores)")

    ron = commands.add_parser("switches", help="sweep the on-resistance of the lvt switches")
    ron.add_argument("--config", default="design/switches.toml")
    ron.add_argument("--out", default="build/luts")
    ron.add_argument("--work", default="build/luts/work")
    ron.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: the cores)")

    planned = commands.add_parser("plan", help="size the CSA from the tables by the two-knob sweep")
    planned.add_argument("--config", default="design/plan.toml")
    planned.add_argument("--luts", default="build/luts")
    planned.add_argument("--out", default="build/plan")
    planned.add_argument("--sizes", default="design/sizes.json")

    timed = commands.add_parser("bench-times", help="CPU time of the benches and the faults stage of a sign-off run")
    timed.add_argument("--signoff", default="build/signoff/csa_channel")

    args = parser.parse_args(argv)
    try:
        with stopping_on_signals():
            return run(args)
    except Stopped as stop:
        print(f"bocage-gmid {args.command}: stopped by {stop}", file=sys.stderr)
        return SIGNAL_EXIT_BASE + stop.number


def run(args):
    try:
        if args.command == "netlists":
            for path in netlist.render_all(args.sizes, args.templates, args.out):
                print(f"wrote {path}")
        elif args.command == "layout":
            for path in layout.build(args.sizes, args.out, args.cells):
                print(f"wrote {path}")
        elif args.command == "lut":
            config = lut.load_config(args.config)
            lut.sweep_all(config, args.out, args.work, args.jobs, args.corner, args.device)
        elif args.command == "lut-plots":
            from . import lutplot
            config = lut.load_config(args.config)
            for path in lutplot.plot_corner(args.luts, config["devices"], args.corner):
                print(f"wrote {path}")
        elif args.command == "check":
            from . import lutcheck
            return lutcheck.main(args.config, args.luts, args.synthetic, args.report, args.pending)
        elif args.command == "switches":
            return switches.main(args.config, args.out, args.work, args.jobs)
        elif args.command == "plan":
            return plan.main(args.config, args.luts, args.out, args.sizes)
        elif args.command == "bench-times":
            return runtime.main(args.signoff)
        elif args.command == "calibrate":
            return calibration.main(args.config, ".", args.luts, args.work, args.report, args.csv, args.pending,
                                    args.jobs)
    except (kit.KitError, ngspice.SimulationError, netlist.NetlistError,
            layout.LayoutError, lut.LutError, table.TableError, pending.PendingError, calibration.CalibrationError,
            restore.RestoreError, PlanError, switches.SwitchError, runtime.RunTimeError) as error:
        print(f"bocage-gmid {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
