import argparse
import json
import sys
from pathlib import Path

from etchloop import compare, libcompare
from etchloop.libcompare import Library, LibCompareError, Run

PROGRAM = "python -m etchloop.results"
TITLE = "Comparison with the kit's cells"

# the sections that the three comparisons write into build/, in the order of the document
SAMEBENCH = Path("build/compare/samebench.rst")
SAMEBENCH_FIGURES = Path("build/compare/samebench.json")
LIBERTY = (Path("build/libcompare/datasheet.rst"), Path("build/libcompare/chains.rst"))
BLOCK = Path("build/kitblock/block.rst")


class ResultsError(Exception):
    pass


def part(path, what):
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"the {what} section {path} is missing; make compare writes it")
    text = path.read_text().strip()
    if not text:
        raise ResultsError(f"the {what} section {path} is empty")
    return text


def introduction(run):
    return "\n".join([
        TITLE,
        "=" * len(TITLE),
        "",
        f"This document is written by ``{PROGRAM}``, run as {run.cite()}, from the",
        "sections that the same-bench, Liberty and block comparisons write into",
        "``build/``. Do not edit it by hand.",
        "",
        "Each etchloop cell is compared with the kit's thick-oxide cells that do the",
        "same job. A DCVSL output is compared with the kit cell that makes that rail,",
        "and a DCVSL cell's energy and area with the sum of the kit cells that make",
        "both rails. The same-bench comparison is the one that the sign-off rows and",
        "the sizing loop read. The Liberty and block comparisons show the libraries",
        "as a user sees them, and carry the bias of the kit's own characterisation,",
        "which the section on that bias gives for every compared kit cell.",
        "",
    ])


def bias(figures_path, run, samebench_run, root):
    """The bias section, from the kit's tables and the same-bench ngspice figures of the kit's netlists."""
    path = Path(root) / figures_path
    if not path.is_file():
        raise ResultsError(f"the same-bench figures {figures_path} are missing; make compare writes them")
    try:
        report = json.loads(path.read_text())
        ngspice = compare.kit_datasheet_delays(report)
    except (json.JSONDecodeError, KeyError, TypeError, AttributeError) as error:
        raise ResultsError(f"the same-bench figures {figures_path} cannot be read: {error!r}") from None
    kits = {corner: Library(kit, root) for corner, (_, kit) in libcompare.LIBRARIES.items()}
    rows = libcompare.bias(ngspice, kits)
    return libcompare.bias_section(rows, run, samebench_run).strip()


def document(root, run):
    root = Path(root)
    samebench_run = Run("make compare", run.commit)
    parts = [introduction(run), part(root / SAMEBENCH, "same-bench")]
    parts += [part(root / path, "Liberty") for path in LIBERTY]
    parts.append(bias(SAMEBENCH_FIGURES, run, samebench_run, root))
    parts.append(part(root / BLOCK, "block"))
    return "\n\n".join(parts) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM)
    parser.add_argument("output", type=Path)
    parser.add_argument("--root", type=Path, default=Path("."))
    parser.add_argument("--command", default="make compare", help="the command line that the document names")
    parser.add_argument("--commit", help="the commit that the document names, by default git describe of the root")
    args = parser.parse_args(argv)
    run = Run(args.command, args.commit or libcompare.commit_of(args.root))
    try:
        text = document(args.root, run)
    except (ResultsError, LibCompareError) as error:
        print(f"results: FAIL, {error}")
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    print(f"results: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
