#!/usr/bin/env python3
"""Output rates on transistors: the chain from the VCO to fb at 2.4, 2.8 and 3.2 GHz, at one corner."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from rouqabench import divbuf, divider, rates, sim
from rouqabench.sim import SimError

HERE = Path(__file__).resolve().parent
CHAIN_CELLS = ["bias", "vco", "ilfd", "outbuf", "calpath", "divider"]
# The dummy buffer only loads Q as the tap buffer loads I, so it keeps its input stage alone.
CHAIN_INSTANCES = {"outbuf_dummy": ("outbuf", "buf_dummy", ("inp", "inn"))}
# chain figures printed for each rate, as stem and unit
CHAIN_FIGURES = (("f_vco", "_ghz"), ("f_out", "_ghz"), ("quad", "_deg"), ("settle", "_deg"), ("vco_drift", "_pct"),
                 ("lock_drift", "_deg"), ("count", ""), ("count_i", ""), ("fb_period", "_ns"))
VCO_CELLS = ["vco", "ilfd", "calpath"]
# The ILFD is off during the band search, so its ring nodes rest at ground and only its injector
# gates load the tap. The VCO deck keeps that part of the cell.
VCO_INSTANCES = {"ilfd_load": ("ilfd", "ilfd", ("vp", "vn"))}
TABLES = sim.ROOT / "rtl" / "rouqa_tables.sv"

# VCO decks: count at vmid, then at a second level, each over three periods after a settle
VCO_START = 0.4e-9
VCO_SETTLE = 0.25e-9
VCO_PERIODS = 3
# Half a band step at the planned Kvco of 0.45 f/V, so the landing lies near one of the two levels.
LEVEL_STEP = 0.1
CONTROL_MARGIN = 0.15
STEPS_A_CYCLE = 50
# Band 8 runs at 3.2 to 9.6 GHz over the corners. Every other band is timed from the frequency
# expected from its nearest counted band, and its step is a fiftieth of that period.
SEED_SPAN = (3e9, 10e9)
GUESS_SPREAD = 1.2

# chain runs: the divider restarts after this many output periods, and the window runs from the
# first fb edge after the restart, at most three output periods later, to the next. The margin
# covers the landing tolerance of the fb period (25 ps) and the divider's delay.
SETTLE_PERIODS = 4
FB_DELAY_PERIODS = 3
WINDOW_MARGIN = 0.06e-9
# Above 2 ps the chain stalls on a tiny step in its first nanosecond at tt, and at ff at 1.5 ps
# (failure note "Chain run stalling on a tiny step above 2 ps"). A stalled run is repeated at the next step of the list.
CHAIN_STEPS = {"ff": (1.2e-12, 0.8e-12)}
CHAIN_STEPS_DEFAULT = (2e-12, 1.5e-12)


def run_folder(where, build=None):
    """The folder given by --build, else signoff's working folder when it runs the bench, else build/rates."""
    base = sim.build_folder(build) if build is not None else sim.bench_folder("rates", "build/rates")
    return base / f"{where.name}_wire{where.wire_div:g}"


def op_options(where):
    """Operating-point options, tried in turn: source stepping alone where it is warm enough, then
    ngspice's default order, then gmin stepping at once."""
    warm = ["\n.options gminsteps=0\n"] if where.temp >= 0 else []
    return [*warm, "", "\n.options noopiter\n"]


def simulate(where, deck, folder, cells, setup, steps):
    """One run of deck in folder; setup(step) gives the parameters and the transient for a maximum step.

    A run that stalls on a tiny step is repeated at the next step, and one whose operating point
    fails with the next operating-point option.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.sp").write_text(sim.header(where))
    (folder / "cells.sp").write_text(cells)
    text = (HERE / f"{deck}.sp").read_text()
    options = op_options(where)
    for index, step in enumerate(steps):
        for choice, option in enumerate(options):
            (folder / "setup.sp").write_text(setup(step) + option)
            try:
                return divbuf.run(text, folder, deck), step
            except SimError as error:
                log = (folder / f"{deck}.log").read_text() if (folder / f"{deck}.log").is_file() else ""
                if "initial timepoint" in log and choice < len(options) - 1:
                    continue
                if "Timestep too small" in str(error) and index < len(steps) - 1:
                    print(f"# {folder.name}: step too small at {step * 1e12:g} ps, repeated at "
                          f"{steps[index + 1] * 1e12:g} ps", flush=True)
                    (folder / f"{deck}.log").rename(folder / f"{deck}_stalled{index}.log")
                    break
                raise
    raise SimError(f"{folder}: no step ran through")


# VCO landing

class Landing:
    """VCO decks of one run, each counting one band at vmid and at a second level."""

    def __init__(self, where, folder):
        self.where = where
        self.folder = folder
        text = sim.netlist(VCO_CELLS)
        copies, _ = divbuf.instance_copies(divider.netlist_text(VCO_CELLS), VCO_INSTANCES, divbuf.no_offsets)
        self.cells = text + copies
        self.mid = where.vdd / 2
        self.counted = {}

    def count(self, band, second, slowest, fastest):
        """VCO frequency at vmid and at the second level in one band, from one deck.

        The windows hold three periods at slowest wherever the first crossing falls, and the step is a
        fiftieth of a period at fastest. A band slower than that is counted again with windows twice as
        long.
        """
        step = 1 / (STEPS_A_CYCLE * fastest)
        for attempt, slow in enumerate((slowest, slowest / 2)):
            window = (VCO_PERIODS + 1.1) / slow
            t_a = VCO_START
            t_step = t_a + window
            t_b = t_step + VCO_SETTLE
            stop = t_b + window

            def setup(step):
                return (f".param band={band} vctrl_a={self.mid:.5f} vctrl_b={second:.5f} t_step={t_step:.6e} "
                        f"t_a={t_a:.6e} t_b={t_b:.6e}\n.csparam t_a={{t_a}}\n.csparam t_b={{t_b}}\n"
                        f".tran 1p {stop:.6e} 0 {step:g}\n")

            folder = self.folder / (f"band{band}" if attempt == 0 else f"band{band}_long")
            run, _ = simulate(self.where, "vco", folder, self.cells, setup, (step, step / 2))
            if all(f"{stem}{VCO_PERIODS + 1}" in run.figures for stem in ("a", "b")):
                break
            print(f"# VCO deck, band {band}: fewer than {VCO_PERIODS + 1} crossings in a window, counted again "
                  "with windows twice as long", flush=True)
        result = []
        for stem in ("a", "b"):
            edges = rates.edge_list(run.figures, stem, VCO_PERIODS + 1, f"VCO deck, band {band}")
            result.append(VCO_PERIODS / (edges[VCO_PERIODS] - edges[0]))
        return result

    def run_bands(self, wanted, pool):
        """Count the bands of wanted (band: (second level, (slowest, fastest))) that are not counted yet."""
        todo = [(band, level, *span) for band, (level, span) in wanted.items() if band not in self.counted]
        for (band, level, *_), found in zip(todo, pool(lambda job: self.count(*job), todo)):
            self.counted[band] = {"mid": found[0], "level": level, "second": found[1]}

    def vmid(self):
        return {band: found["mid"] for band, found in self.counted.items()}


def land(where, folder, pool):
    """Band, vctrl and the controller's band pair at each rate, from VCO decks of this run."""
    landing = Landing(where, folder / "vco")
    low, high = CONTROL_MARGIN, where.vdd - CONTROL_MARGIN
    # the band search starts at band 8
    landing.run_bands({8: (landing.mid - LEVEL_STEP, SEED_SPAN)}, pool)
    pairs = {}
    for _ in range(4):
        wanted = {}
        for label, (_, output) in rates.RATES.items():
            target = 2 * output
            if label in pairs:
                continue
            pair, needed = rates.bracket(landing.vmid(), target)
            if pair is not None:
                pairs[label] = pair
                continue
            # the pair expected to bracket the target, then the neighbour that the search asks for
            guess = rates.band_guess(landing.vmid(), target)
            bands = [band for band in (guess, guess + 1) if 0 <= band < rates.BANDS and band not in landing.counted]
            for band in bands or [band for band in needed if band not in landing.counted]:
                expected = rates.expected_frequency(landing.vmid(), band)
                level = landing.mid - LEVEL_STEP if expected >= target else landing.mid + LEVEL_STEP
                wanted[band] = (level, (expected / GUESS_SPREAD, expected))
        if len(pairs) == len(rates.RATES):
            break
        if not wanted:
            raise SimError("the band search found no further band to count")
        landing.run_bands(wanted, pool)
    else:
        raise SimError(f"the band pairs were not found after four rounds of VCO decks ({sorted(landing.counted)})")

    result = {}
    for label, (rate, output) in rates.RATES.items():
        target = 2 * output
        chosen, other = rates.band_choice(pairs[label], landing.vmid(), target)
        entry = {"rate": rate, "pair": pairs[label], "band": chosen, "other": other}
        # A band whose line puts the target outside the control range cannot lock, so the controller
        # times out there and goes on to the other band.
        for band in (chosen, other):
            if band is None:
                continue
            found = landing.counted[band]
            volt = rates.landing([(landing.mid, found["mid"]), (found["level"], found["second"])], target, low, high)
            if volt is not None:
                entry.update(band=band, vctrl=volt)
                break
        else:
            entry["failure"] = (f"{target / 1e9:.1f} GHz lies outside the control range of bands "
                                f"{', '.join(str(band) for band in (chosen, other) if band is not None)}")
        result[label] = entry
    return result, landing


# chain runs

def chain(where, folder, entry, output, code):
    rate = entry["rate"]
    period = 1 / output
    restart = SETTLE_PERIODS * period
    stop = restart + FB_DELAY_PERIODS * period + 1 / rates.REFERENCE_HZ + WINDOW_MARGIN

    def setup(step):
        return (f".param band={entry['band']} vctrl={entry['vctrl']:.5f} code={code} msel={rate} "
                f"t_restart={restart:.6e}\n.csparam t_restart={{t_restart}}\n.csparam half={{vdd/2}}\n"
                "* The divider's dynamic nodes have no DC value. Its clock input is held low while the\n"
                "* operating point is found, which it needs at -40 C.\n"
                ".ic v(div_in)=0\n"
                f".tran 1p {stop:.6e} 0 {step:g}\n")

    steps = CHAIN_STEPS.get(where.process, CHAIN_STEPS_DEFAULT)
    copies, _ = divbuf.instance_copies(divider.netlist_text(CHAIN_CELLS), CHAIN_INSTANCES, divbuf.no_offsets)
    run, step = simulate(where, "rates", folder, sim.netlist(CHAIN_CELLS) + copies, setup, steps)
    # A chain that gives too few edges to judge has not reached its rate, and the other rates still print.
    try:
        figures, failures = rates.chain_check(run.figures, rate, output, f"chain at {output / 1e9:g} GHz")
    except SimError as error:
        figures, failures = {}, [f"its edges cannot be judged ({error})"]
    figures["step_ps"] = step * 1e12
    return figures, failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="a corner of the limits file; signoff's when it runs the bench")
    parser.add_argument("--build", help="run folder under build/, by default build/rates or signoff's")
    args = parser.parse_args()
    where = sim.corner(args.corner)
    folder = run_folder(where, args.build)
    began = sim.cpu_seconds()
    table = rates.preset_table(TABLES)

    entries, landing = land(where, folder, sim.pool_map)
    vco_cpu = sim.cpu_seconds() - began
    print("# VCO at vmid by band, counted in this run (GHz): "
          + ", ".join(f"{band}: {found['mid'] / 1e9:.4f}" for band, found in sorted(landing.counted.items())),
          flush=True)

    jobs = []
    for label, entry in entries.items():
        if "failure" in entry:
            continue
        entry["code"] = table[(entry["rate"], entry["band"])]
        jobs.append(label)
    results = dict(zip(jobs, sim.pool_map(
        lambda label: chain(where, folder / f"chain_{label}", entries[label], rates.RATES[label][1],
                            entries[label]["code"]), jobs)))

    figures = {}
    reached = 0
    for label, entry in entries.items():
        pair = ", ".join(str(band) for band in entry["pair"] if band is not None)
        if "failure" in entry:
            print(f"# {label}: not reached, {entry['failure']} (band pair {pair})")
            figures[f"reached_{label}"] = 0
            continue
        found, failures = results[label]
        if "count" not in found:
            print(f"# {label}: not reached, {'; '.join(failures)}")
            figures[f"reached_{label}"] = 0
            continue
        print(f"# {label}: band {entry['band']} of the pair {pair}, vctrl {entry['vctrl']:.4f} V, ILFD code "
              f"{entry['code']} (preset), step {found['step_ps']:g} ps: "
              + ("reached" if not failures else "not reached, " + "; ".join(failures)))
        figures[f"band_{label}"] = entry["band"]
        figures[f"vctrl_{label}_v"] = entry["vctrl"]
        figures[f"code_{label}"] = entry["code"]
        for stem, unit in CHAIN_FIGURES:
            figures[f"{stem}_{label}{unit}"] = found[stem + unit]
        figures[f"reached_{label}"] = int(not failures)
        reached += not failures
    figures["rates_reached"] = reached
    figures["vco_decks"] = len(landing.counted)
    figures["cpu_vco_s"] = vco_cpu
    figures["cpu_chain_s"] = sim.cpu_seconds() - began - vco_cpu
    figures["cpu_s"] = sim.cpu_seconds() - began
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(sim.bench_main(main))
