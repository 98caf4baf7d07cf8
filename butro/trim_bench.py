import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from butro import characterise, decks, measure, trim

SETTLE_NS = 6.0
STOP_NS = 8.0


def committed_code(process_id):
    """The code that benches/trim_codes.spice selects for one process."""
    text = (decks.ROOT / "benches/trim_codes.spice").read_text()
    codes = {}
    for name in ("pvt_code", "acq_code"):
        line = re.search(rf"(?m)^\.param {name} = \{{(.*)\}}$", text)
        if not line:
            raise trim.TrimError(f"benches/trim_codes.spice has no line for {name}")
        choices = dict(re.findall(r"process_id == (\d) \? (\d+)", line[1]))
        default = re.search(r": (\d+)$", line[1])
        codes[name] = int(choices.get(str(process_id), default[1] if default else -1))
    if min(codes.values()) < 0:
        raise trim.TrimError(f"benches/trim_codes.spice has no code for process {process_id}")
    return codes["pvt_code"], codes["acq_code"]


def transistor_frequency(header, netlist, folder):
    def frequency(pvt, acq):
        name = f"code_{pvt}_{acq}"
        deck = decks.macro_deck(header, netlist, pvt, acq, STOP_NS, f"{name}.txt")
        decks.run_deck(deck, folder, name)
        return measure.frequency_hz(str(Path(folder) / f"{name}.txt"), skip_ns=SETTLE_NS)
    return frequency


def main():
    header, netlist, folder = decks.signoff_environment()
    process_id = int(float(os.environ.get("SIGNOFF_PROCESS_ID", "nan")))
    vdd = float(os.environ["SIGNOFF_VDD"])
    seen = {}
    frequency = transistor_frequency(header, netlist, folder)

    def measured(pvt, acq):
        if (pvt, acq) not in seen:
            seen[pvt, acq] = frequency(pvt, acq)
        return seen[pvt, acq]

    # The model's block benches run beside the transistor search, each in its own folder.
    with ThreadPoolExecutor(1) as pool:
        future = pool.submit(characterise.model, header, netlist, folder / "model", "trim", vdd)
        # Simulation noise is far below the 2 MHz ACQ step, so only larger drops count as gaps.
        result = trim.search(measured, noise_hz=0.5e6)
        model = future.result()
    model.save(folder / "model.json")

    # MODEL AGAINST TRANSISTORS
    with open(folder / "visited.csv", "w") as table:
        table.write("pvt,acq,transistor_hz,model_hz\n")
        errors = []
        for pvt, acq, hz in result.visited:
            predicted = model.frequency(pvt, acq)[0]
            errors.append(abs(predicted / hz - 1))
            table.write(f"{pvt},{acq},{hz:.6e},{predicted:.6e}\n")
            print(f"visited PVT {pvt:2d} ACQ {acq:2d}: {hz / 1e9:.5f} GHz, model {predicted / 1e9:.5f} GHz",
                  file=sys.stderr)
    print(f"model_error_pct = {100 * max(errors):.6g}")

    # The production search on the model alone, confirmed on transistors at the code that it chose
    chosen = trim.search(lambda pvt, acq: model.frequency(pvt, acq)[0])
    print(f"model_pvt = {chosen.pvt}")
    print(f"model_acq = {chosen.acq}")
    print(f"model_code_error_pct = {abs(100 * (measured(chosen.pvt, chosen.acq) / trim.TARGET_HZ - 1)):.6g}")
    if not chosen.ok:
        print(f"trim: search on the model failed at PVT {chosen.pvt}, ACQ {chosen.acq}: {chosen.reason}",
              file=sys.stderr)

    pvt, acq = committed_code(process_id)
    committed = measured(pvt, acq)
    print(f"committed_error_pct = {abs(100 * (committed / trim.TARGET_HZ - 1)):.6g}")
    print(f"trim_pvt = {result.pvt}")
    print(f"trim_acq = {result.acq}")
    if not result.ok:
        print(f"trim: search failed at PVT {result.pvt}, ACQ {result.acq}: {result.reason}", file=sys.stderr)
        # A search that runs out of range still has a true error to report, which fails the row.
        # Any other failure, a gap within tolerance among them, gives no figure at all.
        if abs(result.error_pct) <= trim.TOLERANCE_PCT:
            return 1
    print(f"freq_error_pct = {abs(result.error_pct):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (decks.SimulationError, measure.RecordError, trim.TrimError, KeyError, ValueError) as error:
        print(f"trim_bench: {error}", file=sys.stderr)
        sys.exit(1)
