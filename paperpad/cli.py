# ----------------------------------------------------------------------
# cli.py     paperpad STEP --kit KIT
# ----------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from . import characterise, check, couplings, kits, paper, rings, size, spice, study, tables
from .layout.place import LayoutError

ERRORS = (kits.KitError, size.DesignError, characterise.CharacteriseError, spice.SpiceError, tables.TableError,
          paper.PaperError, check.CheckError, study.StudyError, couplings.CouplingError, rings.RingError,
          LayoutError)


def do_characterise(arguments):
    kit = kits.get(arguments.kit)
    workers = arguments.workers or spice.cores()
    table, summary, seconds = characterise.characterise(kit, arguments.build, workers)
    characterise.write_tables(kit, table, summary, f"paperpad characterise --kit {kit.name}", arguments.out)
    unit = summary[(summary["l_um"] == 1) & (summary["w_um"] == 2) & (summary["vsb"] == 0)
                   & (summary["vds"] == summary["vdd"].div(2).round(4))]
    print(unit[["device", "corner", "n", "n_peak", "i0_a", "vt", "avt_mv_um"]].to_string(index=False))
    print(f"{len(summary)} sweeps and {len(table)} table rows in {seconds:.1f} s with {workers} "
          f"worker{'' if workers == 1 else 's'}")


def do_paper(arguments):
    """Print the recompute of each kit; with --doc, write the report of all of them."""
    if arguments.doc:
        path = kits.ROOT / "doc" / "paper_recompute.rst"
        path.write_text(paper.document(arguments.kit))
        print(f"wrote {path.relative_to(kits.ROOT)}")
        return
    for name in arguments.kit:
        _, table = paper.run(name)
        print(f"{name}: Table I of the paper with the kit's tt I0")
        print(table)


def do_plot(arguments):
    from . import plots
    for path in plots.run(arguments.kit, arguments.out):
        print(f"wrote {path}")


def do_size(arguments):
    size.run(arguments.kit, arguments.build, design_path=arguments.design)


def do_check_design(arguments):
    check.run(arguments.kit, arguments.build, design_path=arguments.design)


def do_check_step(arguments):
    check.run_step(arguments.kit, arguments.build, design_path=arguments.design)


def do_study(arguments):
    currents = study.parse_currents(arguments.currents) if arguments.currents else None
    again = [name.strip() for name in arguments.again.split(",") if name.strip()] if arguments.again else []
    if again and not arguments.resume:
        raise study.StudyError("--again names points of a record, so it needs --resume")
    found = study.run(arguments.kit, arguments.build, currents, arguments.resume, again)
    if found.loads:
        print(study.format_loads(found.loads))
    print(f"second round: first-stage current a side and second axis, with the driver's upper device sized to "
          f"{check.UGB_LEAST_KHZ[arguments.kit]:g} kHz, against the figures of the schematic at every corner")
    print(study.format_results(found.results, arguments.kit))
    print(found.follower)
    print(study.format_pick(found.results, arguments.kit))


def do_couplings(arguments):
    couplings.run(arguments.kit, arguments.netlist)


def do_check_rings(arguments):
    rings.run(arguments.kit, arguments.gds)


def do_layout(arguments):
    from .layout import top
    top.run(arguments.kit, arguments.build)


STEPS = {
    "characterise": do_characterise,
    "plot": do_plot,
    "paper": do_paper,
    "size": do_size,
    "check-design": do_check_design,
    "check-step": do_check_step,
    "layout": do_layout,
    "study": do_study,
    "couplings": do_couplings,
    "check-rings": do_check_rings,
}


def parser():
    top = argparse.ArgumentParser(prog="paperpad", description="Composite cascode op-amp flow")
    steps = top.add_subparsers(dest="step", required=True)
    for name in STEPS:
        step = steps.add_parser(name)
        if name == "paper":
            step.add_argument("--kit", required=True, nargs="+", help="sky130, sg13g2 or both")
            step.add_argument("--doc", action="store_true", help="write doc/paper_recompute.rst instead of printing")
        else:
            step.add_argument("--kit", required=True, help="sky130 or sg13g2")
        if name == "couplings":
            step.add_argument("--netlist", type=Path,
                              help="an extracted netlist (default: the last sign-off's, build/signoff/opamp_KIT/netlists/opamp.spice)")
            continue
        if name == "check-rings":
            step.add_argument("--gds", type=Path,
                              help="an op-amp layout (default: the last layout's, build/layout/KIT/opamp.gds)")
            continue
        step.add_argument("--build", type=Path, default=kits.ROOT / "build", help="folder for run folders and outputs")
        if name == "characterise":
            step.add_argument("--workers", type=int, help="ngspice runs side by side (default: every core this process may use)")
            step.add_argument("--out", type=Path, help="folder for the tables (default: kits/KIT)")
        if name == "plot":
            step.add_argument("--out", type=Path, help="folder for the PNG files (default: doc/plots)")
        if name == "size":
            step.add_argument("--design", type=Path, help="a trial design file; its netlist goes under --build")
        if name == "check-design":
            step.add_argument("--design", type=Path, help="a trial design file, sized under --build and printed, not judged")
        if name == "check-step":
            step.add_argument("--design", type=Path, help="a trial design file, sized under --build")
        if name == "study":
            step.add_argument("--currents", help="first-stage currents a side in nA, comma-separated "
                                                 "(default: the kit's three of the second round)")
            step.add_argument("--resume", action="store_true",
                              help="take the points of the record of an earlier run in --build and run the missing ones")
            step.add_argument("--again", help="with --resume, points of the record to run again, comma-separated names")
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        STEPS[arguments.step](arguments)
    except ERRORS as error:
        print(f"paperpad {arguments.step}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
