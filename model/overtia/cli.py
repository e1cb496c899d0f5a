import argparse
import sys

from .errors import MeasurementError
from . import budget, mismatch
from .parameters import read_parameters


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m overtia")
    commands = parser.add_subparsers(dest="command", required=True)
    table = commands.add_parser("mismatch", help="write the delvtrand table of one seed")
    table.add_argument("--seed", type=int, required=True)
    table.add_argument("--top", required=True, help="top subcircuit")
    table.add_argument("--instance", help="instance name of the top in the deck (default x<top>)")
    table.add_argument("--files", nargs="+", required=True, help="netlists defining every subcircuit")
    table.add_argument("--out", required=True)
    margins = commands.add_parser("budget", help="print the voltage and timing budget of one corner's parameters")
    margins.add_argument("parameters", help="parameter file written by the model bench")
    arguments = parser.parse_args(argv)

    if arguments.command == "budget":
        try:
            parameters = read_parameters(arguments.parameters)
            voltage, timing = budget.voltage_budget(parameters), budget.timing_budget(parameters)
        except MeasurementError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(budget.format_budget(parameters, voltage, timing))
        return 0

    try:
        values = mismatch.write_table(arguments.seed, arguments.top, arguments.files, arguments.out,
                                      arguments.instance)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"transistors = {len(values)}")
    return 0
