from etchloop import sizing

SHOWN = 5


def title(text, underline):
    return [text, underline * len(text), ""]


def list_table(caption, header, rows, widths=None):
    lines = [f".. list-table:: {caption}".rstrip(), "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def paragraph(text):
    return [text, ""]


def fs_words(result):
    if not sizing.ratioed(result.candidate.cell):
        return "not bound", "not bound"
    return f"{result.margin:.4f}", f"{result.switch_margin_v:.3f} V" if result.switching else "fails"


def document(outcomes, chosen, revision, workers, cores, minutes):
    by_cell = {}
    for result in outcomes:
        by_cell.setdefault(result.candidate.cell, []).append(result)
    lines = [f".. written by {sizing.PROGRAM} from the candidate tables of make size at {revision}, which make size rewrites", ""]
    lines += title("Sizing loop", "=")
    lines += paragraph(
        "The sizing loop chooses the device widths of the DCVSL cells and the inverter. Every candidate of a fixed "
        "grid is drawn, extracted by ``signoff extract`` in a project root of its own under ``build/sizing``, and "
        "simulated. The candidates are scored against the kit's cells on the bench of the comparison with the kit, "
        "and the committed choice is the best kept candidate of its cell. ``make size`` runs the whole grid and "
        "writes ``cells/sizes.toml``, the candidate tables ``reports/sizing/CELL.csv`` and this document. CI does "
        "not rerun the grid. Its ``make check-sizing`` re-simulates each committed choice with its neighbours on the grid.")
    lines += title("Grid", "-")
    lines += paragraph(
        "A DCVSL cell varies the width of each level of its tree (``tree_a`` for the devices gated by A and A_N, "
        "``tree_b`` for those gated by B and B_N), the width of the cross-coupled PMOS loads and the widths of the "
        "output inverters' NMOS and PMOS. The inverter varies its NMOS and PMOS widths. Every gate is 0.5 um long. "
        "Only the classic form of the DCVSL cells is drawn, so the grid holds no pull-up or pass-gate candidate, and "
        "both forms stand as open items in ``signoff/pending``.")
    rows = []
    for cell, axes in sizing.GRID.items():
        if cell in by_cell:
            for axis, values in axes.items():
                rows.append([f"``{cell}``", f"``{axis}``", ", ".join(f"{value:g}" for value in values)])
    lines += list_table("Widths on the grid (um)", ["Cell", "Size", "Widths"], rows, [40, 20, 40])
    lines += title("Measures, constraints and ranking", "-")
    lines += paragraph(
        "Delay and energy come from the same-bench comparison's code at tt and ss, at the datasheet point and in "
        "the chain, with the kit's published netlists in the same ngspice process. The delay ratio is that of the "
        "slower rail against the kit cell that makes it, the energy ratio is against the kit cells of both rails "
        "together, each the geometric mean of the tt and ss ratios in the chain, and the area ratio is the cell's "
        "LEF area against the kit cells'. The ratio margin is the ratio bench's least figure over fs at -40 C and "
        "125 C and 3.0 V and 3.6 V, and the switching figure is the fs switching bench's at the same four points. "
        "The contacts of each candidate are counted by the contact check and recorded in its table.")
    lines += paragraph(
        "Each candidate runs alone in an ngspice process at each corner, and the kit cells of its cell in another. "
        "The transients of one deck share their time steps, so a deck of 16 candidates of dand2_1 took 264 s at tt "
        "where one candidate alone takes about 3.5 s. Alone, a candidate gives the same figures in the re-check as "
        "in the full grid. The fs points hold several candidates a deck, because they judge pass or fail.")
    lines += paragraph(
        f"A DCVSL candidate is kept only if it switches at fs and its ratio margin is at least {sizing.MARGIN:g} "
        "at every vector. The inverter has no ratioed node, so both constraints leave it unbound. The kept "
        "candidates are ranked by the number of the three ratios at 1 or more (fewest first), then by the largest "
        "of those ratios, then by the product of all three. Of two candidates that rank alike, the one earlier in "
        "the grid's order wins.")
    lines += title("Run", "-")
    counted = sum(len(items) for items in by_cell.values())
    kept_count = {cell: sum(1 for result in items if sizing.kept(result)) for cell, items in by_cell.items()}
    lines += paragraph(
        f"The figures below come from ``make size`` at {revision}, with {workers} workers on a machine of "
        f"{cores} cores. It evaluated {counted} candidates in {minutes:.1f} minutes.")
    rows = [[f"``{cell}``", str(len(items)), str(kept_count[cell])] for cell, items in by_cell.items()]
    lines += list_table("Candidates", ["Cell", "Candidates", "Kept"], rows, [50, 25, 25])
    lines += title("Chosen sizes", "-")
    rows = []
    for cell, result in chosen.items():
        for axis, width in result.candidate.widths:
            rows.append([f"``{cell}``", f"``{axis}``", f"{width:g}"])
    lines += list_table("Committed widths (um), each with L 0.5 um", ["Cell", "Size", "W (um)"], rows, [50, 25, 25])
    rows = []
    for cell, result in chosen.items():
        margin, switching = fs_words(result)
        rows.append([f"``{cell}``", f"{result.delay:.4f}", f"{result.energy:.4f}", f"{result.area:.4f}", margin, switching])
    lines += list_table("The chosen candidates against the kit, geometric mean of tt and ss in the chain",
                        ["Cell", "Delay ratio", "Energy ratio", "Area ratio", "Least ratio margin", "fs switching margin"], rows)
    lines += paragraph(
        "A ratio under 1 beats the kit. The sign-off configuration's same-bench rows measure the chosen cells again, "
        "all compared cells in one deck a corner, and hold each ratio to its committed figure plus 1%. A ratio at 1 or "
        "more is a listed miss in ``signoff/pending``.")
    lines += title("Re-check in CI", "-")
    lines += paragraph(
        "``make check-sizing`` locates each committed choice on the grid, draws and extracts it with its neighbours one "
        "step up and down on each axis, and scores them all at tt and ss. The fs points run for the committed choice "
        "and for any neighbour that would outrank it on its ratios. The re-check fails if the committed choice is not "
        "kept, if a kept neighbour outranks it, or if one of its three ratios has moved by more than "
        f"{sizing.AGREEMENT:.0%} from its row in ``reports/sizing``. It prints its minutes against its budget row of "
        "6 minutes on 2 cores.")
    lines += title("Best candidates", "-")
    for cell, items in by_cell.items():
        order = sizing.ranked(items)[:SHOWN]
        axes = [axis for axis, _ in items[0].candidate.widths]
        rows = []
        for result in order:
            margin, _ = fs_words(result)
            rows.append([*(f"{width:g}" for _, width in result.candidate.widths),
                         f"{result.delay:.4f}", f"{result.energy:.4f}", f"{result.area:.4f}", margin])
        lines += list_table(f"``{cell}``, the {len(order)} best kept candidates",
                            [*(f"``{axis}``" for axis in axes), "Delay", "Energy", "Area", "Margin"], rows)
        lines += rejected(cell, items)
    return "\n".join(lines).rstrip() + "\n"


def rejected(cell, items):
    if not sizing.ratioed(cell):
        return []
    margin = sum(1 for result in items if result.margin < sizing.MARGIN)
    switching = sum(1 for result in items if not result.switching)
    least = min(items, key=lambda result: result.margin)
    return paragraph(f"Of the {len(items)} candidates of ``{cell}``, {margin} have a ratio margin under {sizing.MARGIN:g} "
                     f"(least {least.margin:.4f}, at {least.candidate.words()}) and {switching} fail to switch at fs.")
