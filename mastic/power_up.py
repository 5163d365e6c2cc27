# ------------------------------------------------------------------------------
# power_up.py   figures of the power-up run
# ------------------------------------------------------------------------------

from mastic.function import run

VDD = 1.8
RELEASE = 11.51e-6


def main():
    run("power_up.raw", VDD, RELEASE)


if __name__ == "__main__":
    main()
