"""Where the PAM3 neighbours land against the victim's sampling instant, and the estimate with them moved."""

import argparse
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from dilinkscan import model, pam3eye, pam3mer
from dilinkscan.characterise import Characterisation

SHIFTS_UI = (-0.5, -0.25, 0.0, 0.25, 0.5)


def shifted(section, samples):
    """A PAM3 section with both neighbours' edges moved later by `samples` (earlier when negative).

    Only the neighbours' timing against the victim changes. An edge must be zero over what a
    move pushes off its start, and it keeps its own final value at the end.
    """
    section = pam3mer._section(section)
    samples = int(samples)
    length = section.length
    if abs(samples) >= length:
        raise ValueError(f"a move of {samples} samples is longer than the edges' {length}")

    def move(edge):
        if samples >= 0:
            return np.concatenate([np.zeros(samples), edge[:length - samples]])
        if np.any(edge[:-samples] != 0):
            raise ValueError(f"a neighbour edge is not zero over its first {-samples} samples")
        return np.concatenate([edge[-samples:], np.full(-samples, edge[-1])])

    return replace(section, neighbour_rise=[move(edge) for edge in section.neighbour_rise],
                   neighbour_fall=[move(edge) for edge in section.neighbour_fall])


def peak_distortion(section, delay):
    """Each neighbour's summed |pulse| at a victim sample `delay` samples after its launch, in V a half swing.

    The pulse of one symbol is the half-swing rise less the same rise a UI later, so this is the
    most that a neighbour's own symbols can move the victim's sample either way.
    """
    section = pam3mer._section(section)
    if not 0 <= delay < section.length:
        raise ValueError(f"a sample {delay} samples after launch lies outside the edges")
    spu = section.spu
    found = []
    for rise in section.neighbour_rise:
        held = np.concatenate([rise, np.full(spu, rise[-1])])
        pulse = held[spu:] - held[:-spu]
        pulse = np.concatenate([held[:spu], pulse])
        found.append(float(np.abs(pulse[delay % spu::spu]).sum()))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="PAM3 crosstalk against the neighbours' timing on a characterisation")
    parser.add_argument("record", type=Path, help="a characterisation with a pam3 section")
    parser.add_argument("--codes", help="e+ e- o+ o- thresholds and the delay, for example 43,18,38,21,12; the "
                                        "training rule's codes on the PAM3 plant by default")
    parser.add_argument("--shifts", default=",".join(str(s) for s in SHIFTS_UI),
                        help="neighbour moves in UI, later when positive")
    parser.add_argument("--symbols", type=int, default=pam3eye.SYMBOLS)
    arguments = parser.parse_args(argv)
    record = Characterisation.from_json(arguments.record)
    if record.pam3 is None:
        raise SystemExit(f"{arguments.record} holds no pam3 section")
    if arguments.codes:
        values = [int(value) for value in arguments.codes.split(",")]
        if len(values) != 5:
            raise SystemExit(f"--codes {arguments.codes} is not four thresholds and a delay")
        codes = tuple(values[:4]), values[4]
    else:
        codes = pam3eye.reference_codes(record)
        if codes is None:
            raise SystemExit(f"training on the PAM3 plant of {arguments.record} did not reach READY")

    section = record.pam3
    plan = pam3eye.sampling_plan(record, codes[1], model.scan_offsets(record.ui))
    print(f"# {arguments.record} at {record.corner}, codes {codes}, {arguments.symbols} symbols a line")
    for phase, delay in zip(pam3eye.PHASES, plan.launch_to_sample):
        sample = int(round(delay / record.ui * section.spu))
        at = peak_distortion(section, sample)
        spread = [peak_distortion(section, r) for r in range(section.spu)]
        print(f"# {phase} phase samples {delay / record.ui:.3f} UI after launch; neighbours' summed |pulse| there "
              + ", ".join(f"{value * 1e3:.2f}" for value in at) + " mV a half swing, over every phase from "
              + ", ".join(f"{min(row[i] for row in spread) * 1e3:.2f} to {max(row[i] for row in spread) * 1e3:.2f}"
                          for i in range(len(at))))
    for shift in (float(value) for value in arguments.shifts.split(",")):
        moved = replace(record, pam3=shifted(section, round(shift * section.spu)))
        eye = pam3eye.estimate(moved, codes, symbols=arguments.symbols)
        print(f"neighbours moved {shift:+.2f} UI: width {eye.width_ui:.3f} UI, height {eye.height * 1e3:.1f} mV, "
              f"crosstalk penalty {eye.penalty * 1e3:.1f} mV; sampled eye {eye.noiseless_height * 1e3:.1f} mV "
              f"({eye.quiet_noiseless_height * 1e3:.1f} mV with the neighbours quiet)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
