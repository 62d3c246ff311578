"""The PAM3 lane's eye PNG from a pam3 bench's run folder."""

import argparse
import sys
from pathlib import Path

from dilinkscan import pam3lane, waveform
from dilinkscan.characterise import Characterisation
from dilinkscan.lanedeck import Timing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dilinkscan.pam3plot", description=__doc__)
    parser.add_argument("run", type=Path, help="the bench's folder of one corner, such as build/signoff/X/spec/pam3/tt")
    parser.add_argument("--out", type=Path, required=True, help="the PNG to write")
    arguments = parser.parse_args(argv)
    record_path = arguments.run / "characterisation.json"
    wave_path = arguments.run / "lane" / "pam3.txt"
    for path in (record_path, wave_path):
        if not path.is_file():
            print(f"pam3plot: no {path}", file=sys.stderr)
            return 1
    record = Characterisation.from_json(record_path)
    if record.pam3 is None:
        print(f"pam3plot: {record_path} holds no pam3 section", file=sys.stderr)
        return 1
    try:
        shown = pam3lane.eye_plot(waveform.read_wrdata(wave_path), record, Timing(), arguments.out)
    except (KeyError, ValueError) as error:
        print(f"pam3plot: {wave_path}: {error}", file=sys.stderr)
        return 1
    print(f"# {shown} symbols of {wave_path} at {record.corner} in {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
