# ----------------------------------------------------------------------------
# crossings.py  sign-off configuration for the crossing corners
# ----------------------------------------------------------------------------
"""python3 -m hogback.crossings OUT: writes a configuration that adds the
crossings of the specification's ranges and the slow clock edge bench to
signoff/lowpass.toml, without its planted faults, for the long runs outside
CI (`make crossings`, `make slow-clock`). Prints the crossing corners."""

import re
import sys
import tomllib
from pathlib import Path

SOURCE = Path("signoff/lowpass.toml")

# name, process, supply, temperature, passives
CROSSINGS = (
    ("ss_1v62_hot",     "ss", 1.62,  85, "high"),
    ("ff_1v62_hot",     "ff", 1.62,  85, "low"),
    ("ff_1v98_cold",    "ff", 1.98, -40, "low"),
    ("ss_low_passive",  "ss", 1.62, -40, "low"),
    ("ff_high_passive", "ff", 1.98,  85, "high"),
)

# the full-scale tone of make tone-long also runs at ff, 1.98 V, 27 C
EXTRA_CORNERS = (
    ("ff_1v98_room",    "ff", 1.98,  27, "low"),
)

# response at ff, 1.98 V, -40 C takes over an hour alone, and these runs
# share the machine, so every time-out of the outside runs is four times CI's
PATIENCE = "patience = 4\n"

EXTRA_BENCHES = '''
[[bench]]
name = "sequence_edge"
deck = "benches/sequence_edge.sp"

[[bench]]
name    = "tone"
deck    = "benches/tone.sp"
post    = "python3 -m hogback.post tone"
minutes = 600

[[bench]]
name    = "section_tone"
deck    = "benches/section_tone.sp"
post    = "python3 -m hogback.post section_tone"
minutes = 900
'''


def corner(name, process, vdd, temp, passives):
    return (f'\n[[corner]]\nname    = "{name}"\nprocess = "{process}"\nvdd     = {vdd:.2f}\n'
            f'temp    = {temp}\nres     = "{passives}"\ncap     = "{passives}"\n')


def configuration(text):
    faults = re.compile(r"^\[\[fault\]\]\n(?:(?!^\[).*\n?)*", re.MULTILINE)
    kept = faults.sub("", text)
    if "fault" in tomllib.loads(kept):
        raise ValueError("a fault entry was not removed")
    corners = "".join(corner(*entry) for entry in CROSSINGS + EXTRA_CORNERS)
    kept, count = re.subn(r"^(include = .*\n)", r"\1" + PATIENCE, kept, count=1, flags=re.MULTILINE)
    if count != 1:
        raise ValueError("the configuration has no include line")
    return kept.rstrip() + "\n\n# crossings\n" + corners + EXTRA_BENCHES


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: python3 -m hogback.crossings OUT")
    Path(argv[0]).write_text(configuration(SOURCE.read_text()))
    print(",".join(entry[0] for entry in CROSSINGS))


if __name__ == "__main__":
    main(sys.argv[1:])
