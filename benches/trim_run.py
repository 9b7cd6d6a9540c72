#!/usr/bin/env python3

import argparse
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import logic_bench  # noqa: E402
from logic_bench import BenchError  # noqa: E402

ROOT = logic_bench.ROOT
FIELDS = {"done": r"[01]", "code": r"\d+", "out_of_range": r"[01]",
          "residual_ppm": logic_bench.NUMBER, "test_ms": logic_bench.NUMBER}


def parse_trim(text):
    """The 'trim NAME VALUE' lines of one search, each exactly once."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("trim "):
            continue
        parts = line.split()
        if len(parts) != 3 or parts[1] not in FIELDS or not re.fullmatch(FIELDS[parts[1]], parts[2]):
            raise BenchError(f"garbled line '{line.strip()}'")
        if parts[1] in found:
            raise BenchError(f"trim {parts[1]} printed twice")
        found[parts[1]] = parts[2]
    for name in FIELDS:
        if name not in found:
            raise BenchError(f"no 'trim {name}' line")
    if found["done"] != "1":
        raise BenchError("the search did not end")
    code = int(found["code"])
    if code > 255:
        raise BenchError(f"code {code} out of range")
    return {"code": code, "out_of_range": found["out_of_range"] == "1",
            "residual_ppm": float(found["residual_ppm"]), "test_ms": float(found["test_ms"])}


def corner_of(params_path):
    stem = pathlib.Path(params_path).stem
    return stem[len("params_"):] if stem.startswith("params_") else stem


def residuals(params_path, folder, offsets, image=None):
    """One search on the model for each crystal offset (ppm), on the given image or a fresh compile."""
    params_path = pathlib.Path(params_path).resolve()
    if not params_path.is_file():
        raise BenchError(f"missing parameter file {params_path}; run make model-params first")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if image is None:
        image = logic_bench.compile_trim_tb(folder)
    results = []
    for offset in offsets:
        text = logic_bench.run(
            [str(image), f"+params={params_path}", "+case=trim", f"+offset_ppm={offset:.6f}"],
            folder, f"trim.{corner_of(params_path)}.{offset:+.3f}.log")
        result = parse_trim(text)
        result["offset_ppm"] = float(offset)
        result["corner"] = corner_of(params_path)
        results.append(result)
    return results


def describe(result):
    line = (f"{result['corner']}: crystal {result['offset_ppm']:+.2f} ppm, code {result['code']}, "
            f"residual {result['residual_ppm']:+.3f} ppm, test time {result['test_ms']:.1f} ms")
    if result["out_of_range"]:
        end = "highest frequency" if result["code"] == 0 else "lowest frequency"
        line += f"\n  out of range: the code stops at {result['code']} ({end}) and the residual is not trimmed out"
    return line


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim search on the model against an offset crystal")
    parser.add_argument("--ppm", required=True, help="crystal offset in ppm, for example +25")
    parser.add_argument("--out", default=str(ROOT / "build" / "trim"), help="run folder")
    parser.add_argument("params", nargs="+", help="model parameter files, one for each corner")
    args = parser.parse_args(argv)
    try:
        offset = float(args.ppm)
    except ValueError:
        print(f"trim: PPM must be a number, not '{args.ppm}'", file=sys.stderr)
        return 1
    if offset != offset or abs(offset) > 1e5:
        print(f"trim: PPM {args.ppm} is beyond the model clock's reach of 500000 ppm", file=sys.stderr)
        return 1

    missing = [path for path in args.params if not pathlib.Path(path).is_file()]
    if missing:
        print(f"trim: missing {', '.join(missing)}; run make model-params first", file=sys.stderr)
        return 1

    # one compile for every corner
    out = pathlib.Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        image = logic_bench.compile_trim_tb(out)
    except BenchError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    for path in args.params:
        try:
            result = residuals(path, out / corner_of(path), [offset], image)[0]
        except BenchError as error:
            print(f"trim: {corner_of(path)}: {error}", file=sys.stderr)
            return 1
        print(describe(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
