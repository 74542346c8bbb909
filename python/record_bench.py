import argparse
import os
import time

import model_record
from model_bench import (environment, fit_from_runs, input_noise, print_results, run_bench,
                         run_deck, run_jobs)

# The fit's own inputs, longest first
CIRCUIT = ["circuit_loop.sp", "circuit_noise.sp", "circuit_kick.sp", "circuit_steps.sp"]


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Fit the Verilog-A model at one corner from its own transistor runs and run "
                    "the long record into the sampling load; run through signoff as the bench "
                    "named record.")
    parser.parse_args(argv)
    started = time.monotonic()

    folder, header, netlist = environment()
    record_folder = folder / "record"
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    # TRANSISTOR RUNS AND FIT
    circuit_folder, parameters, notes, times = fit_from_runs(CIRCUIT, folder, header, netlist,
                                                             record_folder)
    density = input_noise(circuit_folder / "noise.raw")

    # LONG RECORD
    figures, comments, record_times = model_record.record(
        record_folder, density, seed, notes["rdivider"],
        lambda name, part: run_deck(name, part, header, netlist), run_jobs)
    times.update(record_times)

    comments = [f"{key} {value:.6g}" for key, value in {**vars(parameters), **notes}.items()] + comments
    comments += [f"{name} {seconds:.1f} s" for name, seconds in times.items()]
    comments.append(f"whole bench {time.monotonic() - started:.1f} s")
    print_results(comments, figures)
    return 0


if __name__ == "__main__":
    run_bench(main, "record_bench")
