import argparse
import sys

import gds_file
import layer_table


class Arguments(argparse.ArgumentParser):

    def error(self, message):
        print(f"{self.prog}: {message}", file=sys.stderr)
        sys.exit(2)


def main(name, description, measure):
    """Command line of an own layout measurement: MEASURE takes the layout, its
    top cell and the layer table, and returns the report's lines and the exit
    status. Exit 2 and one line on stderr when it cannot measure."""
    parser = Arguments(prog=name, description=description)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell to check (default: the only top cell)")
    parser.add_argument("--layers", help="KLayout layer properties file (default: the kit's)")
    arguments = parser.parse_args()

    # Output is held back until the whole measurement has run, so a crash never leaves a partial report
    try:
        table = layer_table.read(arguments.layers)
        layout, top = gds_file.load(arguments.gds, arguments.cell)
        lines, status = measure(layout, top, table)
    except Exception as error:
        message = " ".join(str(error).split()) or type(error).__name__
        print(f"{name}: {message}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return status
