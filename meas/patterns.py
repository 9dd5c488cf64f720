"""Code sequences of the whole-DAC benches, one code a clock period, and where each lands at the output."""

import argparse
import math
import sys

RESET_CODE = 512
FULL_SCALE = 1023

# The stimulus puts code[i] on D at CKD edge i, the input register takes it at edge i + 1, the output
# register at edge i + 2, and the cell registers move the switches at CK edge i + 3.
LATENCY = 3

# Reset is held for the first two edges and the synchroniser adds two more, so the head stays at 512.
HEAD = [RESET_CODE] * 6

HOLD = 5
GLITCH = HEAD + [0] * HOLD + [FULL_SCALE] * HOLD + [511] * HOLD + [512] * HOLD + [511] * HOLD + [511] * 2

# A step code is held one period longer at the register input than is measured at the switches: the
# register's master follows the next code during the period before the switches move, and that shifts
# the clock feedthrough of the array, so the last measured period must not carry it.
STEP = HEAD + [0] * (HOLD + 1) + [FULL_SCALE] * (HOLD + 1) + [0] * (HOLD + 1) + [0] * 2

RAMP_HOLD = 2
RAMP_CODES = [16 * k + (k % 16) for k in range(64)]
RAMP = HEAD + [0] * 3 + [c for c in RAMP_CODES for _ in range(RAMP_HOLD)] + [RAMP_CODES[-1]] * 2

SINE_POINTS = 128
SINE_CYCLES = 13
SINE_LEAD_IN = 10
SINE_CODES = [round(511.5 + 511.5 * math.sin(2 * math.pi * SINE_CYCLES * n / SINE_POINTS))
              for n in range(SINE_POINTS)]
SINE = HEAD + [SINE_CODES[n % SINE_POINTS] for n in range(-SINE_LEAD_IN, SINE_POINTS)] + [SINE_CODES[0]] * 2

# Power-up holds full scale from the first code after reset, so the output is far from the reset code's
# near-zero level while the bias chain starts.
POWERUP = HEAD + [FULL_SCALE]

PATTERNS = {"glitch": GLITCH, "step": STEP, "ramp": RAMP, "sine": SINE, "powerup": POWERUP}


def switch_edge(index):
    """CLK edge number (counted from the first rising edge, 0) at which code index `index` reaches the switches."""
    return index + LATENCY


def first_index(pattern, value, start=0):
    """Index of the first period at or after `start` that carries `value`."""
    for index in range(start, len(pattern)):
        if pattern[index] == value:
            return index
    raise ValueError(f"code {value} not in the pattern after period {start}")


def periods(name):
    """Clock periods a bench must simulate to play the pattern through the pipeline."""
    return len(PATTERNS[name]) + LATENCY + 1


DEPTH = 4096


def write_hex(name, path):
    """The pattern as $readmemh words, its last code repeated to the stimulus memory's depth."""
    pattern = PATTERNS[name]
    with open(path, "w") as handle:
        for code in pattern + [pattern[-1]] * (DEPTH - len(pattern)):
            handle.write(f"{code:03x}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="write a bench pattern as a $readmemh file")
    parser.add_argument("name", choices=sorted(PATTERNS))
    parser.add_argument("path")
    args = parser.parse_args(argv)
    write_hex(args.name, args.path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
