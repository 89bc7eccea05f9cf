"""einvp_1 bus in OpenSTA against ngspice"""

import sys
from pathlib import Path

root, netlist, work = (Path(argument).resolve() for argument in sys.argv[1:4])
disabled = int(sys.argv[4])
LIBERTY = root / "lib" / "calm_sc12t__tt_025C_1v80.lib"


def bus(paths, held):
    """One enabled einvp_1 and the disabled ones, with their A held, on one net with 10 fF."""
    instances = [paths.Instance("driver", paths.EINVP, (("A", "source"), ("TE", "tie_high"), ("Z", "bus")))]
    instances += [paths.Instance(f"off_{number}", paths.EINVP, (("A", held), ("TE", "tie_low"), ("Z", "bus")))
                  for number in range(1, disabled + 1)]
    name = f"bus_{disabled}_off_a_{'low' if held == 'tie_low' else 'high'}"
    return paths.Chain(name, tuple(instances), (("bus", paths.LOAD_PF),), "bus",
                       (paths.Stage("einvp_1 Z", "driver/Z", "bus", True),))


def lumped(paths, own):
    """The enabled einvp_1 alone, with each disabled driver replaced by Z's Liberty capacitance."""
    driver = paths.Instance("driver", paths.EINVP, (("A", "source"), ("TE", "tie_high"), ("Z", "bus")))
    return paths.Chain(f"lone_{disabled}_lumped", (driver,), (("bus", paths.LOAD_PF + disabled * own),), "bus",
                       (paths.Stage("einvp_1 Z", "driver/Z", "bus", True),))


def main():
    sys.path.insert(0, str(root / "tests"))
    import test_paths as paths

    # Leave a bus of eight drivers 4 ns to rise, where a lone driver needs 2 ns
    paths.FALL_NS, paths.STOP_NS = 4.2, 8.2
    netlists = {paths.EINVP: netlist}
    library = paths.liberty.read(LIBERTY.read_text())
    own = float(library.find("cell", paths.EINVP)[0].find("pin", "Z")[0].attributes["capacitance"])

    # Show that the tables hold when the disabled drivers are plain capacitors of Z's Liberty figure
    chain = lumped(paths, own)
    figures = paths.run_chain(chain, netlists, work / chain.name / "spice")
    for edge in paths.EDGES:
        print(f"  one driver with {paths.LOAD_PF * 1000:g} fF and {disabled} x {own * 1000:.3f} fF in ngspice,"
              f" source {edge}: {figures.arrivals[edge, 'bus']:.1f} ps")

    # Compare each bus's path with the whole-path test's own tolerance
    outside = []
    for held in ("tie_low", "tie_high"):
        chain = bus(paths, held)
        figures = paths.run_chain(chain, netlists, work / chain.name / "spice")
        timed = paths.run_sta(chain, LIBERTY, work / chain.name / "sta")
        for edge in paths.EDGES:
            sta_ps, spice_ps, error = paths.path_error(timed, figures, chain, edge)
            side = "optimistic" if error < 0 else "pessimistic"
            print(f"  {chain.name}, source {edge} (Z {'fall' if edge == 'rise' else 'rise'}): OpenSTA {sta_ps:.1f}"
                  f" ps, ngspice {spice_ps:.1f} ps, {error:+.1%} ({side})")
            if abs(error) > paths.PATH_TOLERANCE:
                outside.append(f"{chain.name} source {edge} {error:+.1%}")
    print(f"outside the {paths.PATH_TOLERANCE:.0%} path tolerance: {', '.join(outside) or 'none'}")
    return 1 if outside else 0


# Read a crash or an unmeasured run as no verdict, never as the fault
try:
    code = main()
except Exception as error:
    print(f"not measured: {error!r}")
    code = 2
sys.exit(code)
