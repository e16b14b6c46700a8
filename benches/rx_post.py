"""Largest npn13G2 collector-emitter voltage of the receiver bench"""

import os

import tacmeas


def main():
    text = tacmeas.read_log(os.environ.get("SIGNOFF_DIR", "."))
    tacmeas.print_figures(tacmeas.receiver_figures(text))


if __name__ == "__main__":
    tacmeas.run(main)
