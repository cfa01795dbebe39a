"""Runs of the CHIBIQ clock generator bench, once a supply and temperature point"""

from pathlib import Path

from chibiq.shared import deck_key, shared_result
from chibiq.sim import ROOT, SimError, bench_deck, figures, run_deck

CLOCK_DECK = ROOT / "benches" / "clkgen.sp"

# folder of the shared clock generator runs, beside the bench folders of one sign-off
CLOCK_STORE = "clock_runs"


def clock_figures(header, netlist, store, log=print):
    """The figures that the clock generator deck prints at one header, run once a header in a store.

    The clock generator bench at a corner and the delay drift bench at the point of the same
    process, supply and temperature run the same deck, so the first to ask runs it and the other
    reads its figures.
    """
    # key the deck by its content, so that each bench's own copies of the header and cells agree
    text = bench_deck(CLOCK_DECK, header, netlist)

    def compute(entry):
        folder = run_deck(text, Path(entry) / "run")
        found = figures(folder)
        if not found:
            raise SimError(f"{folder / 'run.log'}: no figures")
        return found

    return shared_result(store, deck_key(text), compute, log=log)
