# ------------------------------------------------------------------------------
# power_up.py   figures of the power-up run
# ------------------------------------------------------------------------------

from mastic.function import run

VDD = 1.8


def main():
    run("power_up.raw", VDD, release=11.0105e-6, idle=(12.50e-6, 12.59e-6),
        firing={"40mv": 12.60e-6, "200mv": 12.68e-6}, quiet={"3mv": 12.76e-6})


if __name__ == "__main__":
    main()
