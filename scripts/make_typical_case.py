#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pemtick.model import Parameters  # noqa: E402

TARGET = ROOT / "tests" / "cases" / "typical_parameters.json"


def main():
    parser = argparse.ArgumentParser(description="Copy the model bench's typical parameters into the logic bench's case file.")
    parser.add_argument("run", type=Path, help="model bench run folder (the --out folder of signoff sim) or its parameters.json")
    parser.add_argument("--output", type=Path, default=TARGET)
    arguments = parser.parse_args()

    source = arguments.run
    if source.is_dir():
        source = source / "spec" / "model" / "tt" / "parameters.json"
    data = json.loads(source.read_text())
    params = Parameters.from_dict(data)
    if params.corner != "tt":
        raise SystemExit(f"{source} is from corner {params.corner}, not tt")

    relative = source.resolve().relative_to(ROOT) if source.resolve().is_relative_to(ROOT) else source.resolve()
    data["generated"] = f"written by scripts/make_typical_case.py from {relative}, a model bench run at tt"
    arguments.output.write_text(json.dumps(data, indent=1) + "\n")
    print(f"wrote {arguments.output} from {source}")


if __name__ == "__main__":
    main()
