import argparse
import math
import os
import sys
from pathlib import Path

from measure.wrdata import WrdataError


class MeasureError(ValueError):
    pass


class Parser(argparse.ArgumentParser):
    # argparse prints a usage block and exits 2; one line on stderr is wanted instead
    def error(self, message):
        raise MeasureError(message)


def run_dir(value):
    if value is None:
        value = os.environ.get("SIGNOFF_DIR")
        if not value:
            raise MeasureError("no run folder given and SIGNOFF_DIR is not set")
    path = Path(value)
    if not path.is_dir():
        raise MeasureError(f"{path}: run folder not found")
    return path


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what} is not finite: {text!r}")
    return value


def format_figures(figures):
    lines = []
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} came out as {value}")
        lines.append(f"{name} = {value:.6g}")
    return lines


def main_wrapper(program, body, argv=None, render=format_figures):
    try:
        lines = render(body(sys.argv[1:] if argv is None else argv))
    except (MeasureError, WrdataError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        reason = " ".join(str(error).split())
        print(f"{program}: unexpected {type(error).__name__}: {reason}", file=sys.stderr)
        return 1

    # print only once every figure is known, so a refusal never leaves half a set
    for line in lines:
        print(line)
    return 0


def folder_main(program, figures, argv=None):
    """main of a script whose one argument is the run folder."""
    def body(args):
        parser = Parser(prog=program)
        parser.add_argument("folder", nargs="?")
        return figures(run_dir(parser.parse_args(args).folder))
    return main_wrapper(program, body, argv)
