"""Integer-mode transistor loop at ratio 24: lock, reference spur and power (`loop`)."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "lib"))
import closedloop  # noqa: E402
from bench import main_guard  # noqa: E402


def main():
    closedloop.run(mode="integer")


if __name__ == "__main__":
    main_guard(main)
