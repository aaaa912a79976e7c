"""Checks and measurements of the benches"""

import argparse
import os


def run_arguments(prog, description, argv, options=None):
    """The command line of a post script, its run folder from the line or from $SIGNOFF_DIR. options, if given,
    adds the script's own options to the parser."""
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="the run folder (default $SIGNOFF_DIR)")
    if options:
        options(parser)
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        parser.error("give the run folder or set SIGNOFF_DIR")
    return arguments


def run_folder(prog, description, argv):
    """The run folder of a post script, from its command line or from $SIGNOFF_DIR."""
    return run_arguments(prog, description, argv).folder


def widest(values):
    """Index of the value farthest from zero, the first of equals."""
    return max(range(len(values)), key=lambda index: abs(values[index]))
