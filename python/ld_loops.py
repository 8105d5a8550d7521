import sys

from ld_deck import CORE, TOP, library_includes, required_file, show, top_text
from ldmeas import MeasureError
from ldmeas.loop import Break, Sweep, least_margin, measure_loops
from ldmeas.spice import instance_paths

# LOOPS
# Each stage's mirror loop is cut between its head and the followers' bases. The followers are the npn13G2 devices
# whose emitters drive the bias line vb, which finds them in a schematic and in an extracted netlist alike.
FOLLOWERS = dict(instances=(), pin="b", model="npn13g2", on=(("e", "vb"),))
BREAKS = {
    "stage1": Break("ld_stage1", **FOLLOWERS),
    "stage2": Break("ld_stage2", **FOLLOWERS),
}
SWEEP = Sweep(start_hz=10, stop_hz=200e9, points_per_decade=40)

# MODES
# The deck starts in high mode, so low mode only pulls the two mode inputs down.
MODES = {"high": [], "low": ["alter vmode dc=0"]}

CIRCUIT = [
    "vvcc vcc 0 {vdd}",
    "vvddl vddl 0 {vlogic}",
    "iiref 0 iref 50u",
    "vmode mode_d 0 dc {vlogic}",
    "vlow low_d 0 0",
    "catest atest 0 10p",
    "rsrc rfin 0 50",
    "rload rfout 0 50",
    f"xdut rfin rfout vcc vddl 0 iref atest mode_d mode_d low_d low_d low_d low_d low_ok high_ok {CORE}",
]


def chosen_breaks(names):
    """The loops named on the command line, or every loop."""
    unknown = [name for name in names if name not in BREAKS]
    if unknown:
        raise MeasureError(f"unknown loop {', '.join(unknown)}; the loops are {', '.join(BREAKS)}")
    return {name: BREAKS[name] for name in names} if names else dict(BREAKS)


def core_paths(top, breaks):
    """The instance path of each probed cell in the deck, found in ld_core."""
    paths = {}
    for loop, where in breaks.items():
        found = instance_paths(top, CORE, where.cell)
        if len(found) != 1:
            raise MeasureError(f"{CORE} holds {len(found)} instances of {where.cell}, where the bench expects one")
        paths[loop] = f"xdut.{found[0]}"
    return paths


def main(names):
    try:
        breaks = chosen_breaks(names)
        header = required_file("SIGNOFF_HEADER")
        netlist = required_file("SIGNOFF_NETLIST").read_text()
        folder = required_file("SIGNOFF_DIR")
        top = top_text()
        before = [f".include {header}"]
        circuit = [*library_includes(netlist, top), f".include {TOP}", *CIRCUIT]
        results, heads, notes = measure_loops(folder, netlist, breaks, core_paths(top, breaks), MODES, SWEEP, before, circuit,
                                              title="* ledge-drive bias loops, Tian probes at each follower's base")
    except MeasureError as error:
        print(f"ld_loops: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"note: {note}")
    for (loop, mode), head in heads.items():
        show(f"head_{loop}_{mode}_v", head)
    for (loop, mode), found in results.items():
        name = f"{loop}_{mode}"
        if found.pm_deg is None:
            print(f"{name}: the loop gain peaks at {found.peak_gain_db:.2f} dB and never reaches 1, "
                  "so the loop cannot oscillate and has no phase margin; it is left out of pm_min_deg")
        else:
            show(f"pm_{name}_deg", found.pm_deg)
            show(f"ugf_{name}_hz", found.ugf_hz)
        if found.gm_db is None:
            print(f"{name}: the phase stays above -180 deg up to {SWEEP.stop_hz:.3g} Hz, so there is no gain margin")
        else:
            show(f"gm_{name}_db", found.gm_db)
        show(f"lf_gain_{name}_db", found.low_gain_db)
    try:
        worst, margin = least_margin({f"{loop}_{mode}": found.pm_deg for (loop, mode), found in results.items()})
    except MeasureError as error:
        print(f"ld_loops: {error}", file=sys.stderr)
        return 1
    show("pm_min_deg", margin)
    print(f"least phase margin: {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
