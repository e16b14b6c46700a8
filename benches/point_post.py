"""Operating points of a deck that prints its own figures"""

import sys

import tacmeas


def main():
    if len(sys.argv) != 2:
        raise tacmeas.MeasurementError("usage: point_post.py BENCH")
    tacmeas.checked_folder(sys.argv[1])
    print(f"{sys.argv[1]}: every operating point came from the circuit")


if __name__ == "__main__":
    tacmeas.run(main)
