"""Writes the hand-made stand-ins model_{tt,ss_hot,ff_cold}.json from model_example.json."""
import json
from pathlib import Path

HERE = Path(__file__).resolve().parent

# frequency and pump current factors, supply and temperature per corner
CORNERS = {
    "tt": (1.0, 1.0, 1.2, 27.0),
    "ss_hot": (0.85, 0.8, 1.14, 125.0),
    "ff_cold": (1.15, 1.2, 1.26, -40.0),
}


def standin(example, corner):
    frequency, current, vdd, temp = CORNERS[corner]
    data = json.loads(json.dumps(example))
    data["note"] = (f"Hand-made stand-in for the logic bench, written by standin_models.py from "
                    f"model_example.json with the ring frequencies scaled by {frequency} and the pump "
                    f"currents by {current}. It is not a bench result and is replaced by the blocks "
                    f"bench's own file for this corner.")
    data["corner"] = corner
    data["source"] = "hand-made"
    data["run"] = "none"
    data["vdd"] = vdd
    data["temp"] = temp
    for band, points in data["tuning"].items():
        data["tuning"][band] = [[drop, hz * frequency] for drop, hz in points]
    for side in ("source", "sink"):
        for band, currents in data["pump"][side].items():
            data["pump"][side][band] = [i * current for i in currents]
    return data


def main():
    example = json.loads((HERE / "model_example.json").read_text())
    for corner in CORNERS:
        path = HERE / f"model_{corner}.json"
        path.write_text(json.dumps(standin(example, corner), indent=2) + "\n")


if __name__ == "__main__":
    main()
