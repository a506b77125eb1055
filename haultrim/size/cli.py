import sys
from pathlib import Path

from haultrim import record
from haultrim.size import (BudgetError, PredictionError, SizeError, Technology, compare, default_folder, load_report,
                           simulated, write_report)
from haultrim.size import comparator, dac
from haultrim.tableformat import TableError

# The prediction's parasitics and the signoff netlist that it is held against
NETLISTS = {"schematic": "schematic", "layout": "layout"}


def run(arguments):
    """Exit status 0 when sized or within the factor, 1 when the budget or the factor is missed, 2 on an error."""
    try:
        if arguments.cell == "compare":
            return _compare(arguments)
        if arguments.cell == "dac":
            return _dac(arguments)
        return _comparator(arguments)
    except BudgetError as error:
        print(f"haultrim: {error} (binding: {error.binding})", file=sys.stderr)
        return 1
    except (SizeError, TableError, PredictionError, record.RecordError) as error:
        print(f"haultrim: {error}", file=sys.stderr)
        return 2


def _comparator(arguments):
    kit = arguments.kit
    technology = Technology(kit, arguments.tables, arguments.matching)
    folder = default_folder(kit)
    if arguments.predict:
        devices = record.load(kit, comparator.CELL, arguments.predict)
        comparator.check_sizes(kit, devices)
        summary = comparator.report(technology, devices, arguments.parasitics, mode="predict",
                                    source=str(arguments.predict))
        written = write_report(arguments.report or folder / f"{comparator.CELL}_prediction.json", summary,
                               comparator.markdown)
    else:
        budget = comparator.Budget(arguments.sigma * 1e-3, arguments.delay * 1e-9)
        devices = comparator.size(technology, budget, arguments.parasitics)
        comparator.check_sizes(kit, devices)
        out = Path(arguments.out) if arguments.out else folder / f"{comparator.CELL}.toml"
        origin = (f"from haultrim size comparator ({arguments.parasitics} parasitics, sigma {arguments.sigma:g} mV, "
                  f"delay {arguments.delay:g} ns)")
        written = [comparator.write_record(out, kit, devices, origin)]
        summary = comparator.report(technology, devices, arguments.parasitics, budget, source=str(out))
        written += write_report(arguments.report or out.with_suffix(".json"), summary, comparator.markdown)
    print(comparator.markdown(summary), end="")
    for path in written:
        print(f"haultrim: wrote {path}")
    return 0


def _dac(arguments):
    kit = arguments.kit
    technology = Technology(kit, arguments.tables, arguments.matching)
    folder = default_folder(kit)
    if arguments.predict:
        devices = record.load(kit, dac.CELL, arguments.predict)
        dac.check_sizes(kit, devices, uniform=False)
        summary = dac.report(technology, devices, mode="predict", source=str(arguments.predict), draws=arguments.draws)
        written = write_report(arguments.report or folder / f"{dac.CELL}_prediction.json", summary, dac.markdown)
    else:
        budget = dac.Budget() if arguments.sigma is None else dac.Budget(unit_sigma=arguments.sigma * 1e-2)
        devices = dac.size(technology, budget, arguments.draws)
        dac.check_sizes(kit, devices)
        out = Path(arguments.out) if arguments.out else folder / f"{dac.CELL}.toml"
        limit = "" if arguments.sigma is None else f", unit sigma at most {arguments.sigma:g} percent"
        origin = f"from haultrim size dac ({arguments.draws} draws{limit})"
        written = [dac.write_record(out, kit, devices, origin)]
        summary = dac.report(technology, devices, budget, source=str(out), draws=arguments.draws)
        written += write_report(arguments.report or out.with_suffix(".json"), summary, dac.markdown)
    print(dac.markdown(summary), end="")
    for path in written:
        print(f"haultrim: wrote {path}")
    return 0


def _compare(arguments):
    report = load_report(arguments.report)
    if report.get("parasitics") not in NETLISTS:
        raise PredictionError(f"{arguments.report}: the report names no parasitics ({', '.join(NETLISTS)})")
    measured = simulated(arguments.values, NETLISTS[report["parasitics"]])
    rows = compare(report, measured, arguments.factor)
    print("| Corner | Figure | Predicted | Simulated | Ratio | Within a factor of "f"{arguments.factor:g} |")
    print("|---|---|---|---|---|---|")
    for corner, figure, predicted, measured, ratio, inside in rows:
        print(f"| {corner} | {figure} | {predicted:.3g} | {measured:.3g} | {ratio:.2f} | {'yes' if inside else 'no'} |")
    return 0 if all(row[-1] for row in rows) else 1
