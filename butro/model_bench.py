import os
import sys

import numpy as np

from butro import characterise, decks, measure
from butro.model import phase_noise_dbc
from butro.trim import ACQ_BITS, PVT_BITS
from butro.trim_bench import committed_code

TOP = (2 ** PVT_BITS - 1, 2 ** ACQ_BITS - 1)
BANK_VR = 1.04  # near the trimmed VR at typical


def corner_model(folder):
    """The model at this corner from its block benches, with the delay cell's noise at the committed code."""
    header, netlist, _ = decks.signoff_environment()
    code = committed_code(int(float(os.environ.get("SIGNOFF_PROCESS_ID", "nan"))))
    vdd = float(os.environ["SIGNOFF_VDD"])
    # The runs at each bench current go side by side, because this bench is the last of a sign-off run.
    model = characterise.model(header, netlist, folder, os.environ.get("SIGNOFF_CORNER", ""), vdd, code,
                               characterise.RING_STEPS)
    return model, code


def bank_only(folder):
    """The bank's terms alone, for the records over mismatch samples."""
    header, netlist, _ = decks.signoff_environment()
    bank = characterise.bank(header, netlist, folder / "bank", float(os.environ["SIGNOFF_VDD"]))
    bank.save(folder / "bank.json")
    base, pvt_unit, acq_unit = bank.units(BANK_VR)
    print(f"i0_ua = {base * 1e6:.6g}")
    print(f"ip_ua = {pvt_unit * 1e6:.6g}")
    print(f"ia_ua = {acq_unit * 1e6:.6g}")
    print(f"acq_span_pvt = {(2 ** ACQ_BITS - 1) * acq_unit / pvt_unit:.6g}")
    return 0


def main():
    folder = decks.signoff_environment()[2]
    if sys.argv[1:] == ["--bank"]:
        return bank_only(folder)
    model, (pvt, acq) = corner_model(folder)
    model.save(folder / "model.json")

    current, vr = (value[0] for value in model.operating_point(pvt, acq))
    frequency = model.ring.frequency_at(current)[0]
    base, pvt_unit, acq_unit = model.bank.units(vr)
    jitter = model.jitter(pvt, acq)
    figures = {
        "f_lowest_ghz": model.frequency(0, 0)[0] * 1e-9,
        "f_highest_ghz": model.frequency(*TOP)[0] * 1e-9,
        "f_committed_ghz": frequency * 1e-9,
        "vr_committed_v": vr,
        "i0_ua": base * 1e6,
        "ip_ua": pvt_unit * 1e6,
        "ia_ua": acq_unit * 1e6,
        "acq_span_pvt": (2 ** ACQ_BITS - 1) * acq_unit / pvt_unit,
        "acq_lsb_pct": float(np.max(model.acq_steps_pct(pvt))),
        "carry_overlap_pct": float(np.min(model.carry_overlap_pct())),
        "period_jitter_fs": jitter * 1e15,
        "pn_10mhz_dbc": phase_noise_dbc(frequency, jitter),
    }
    # The buffers may not swing full at every bench current, and only measured currents give phases.
    errors = model.phase_errors(pvt, acq)
    if np.all(np.isfinite(errors)):
        figures["phase_error_deg"] = float(np.max(np.abs(errors)))
    else:
        print("model_bench: too few bench currents gave phases, so no phase error", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (decks.SimulationError, measure.RecordError, KeyError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
