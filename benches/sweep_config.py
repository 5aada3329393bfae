import sys
import tomllib
from pathlib import Path


def bench_blocks(text, names):
    """The [[bench]] tables of a configuration, as written, for the benches named."""
    blocks = {}
    for chunk in text.split("[[bench]]")[1:]:
        body = chunk.split("\n[", 1)[0]
        name = tomllib.loads(body)["name"]
        blocks[name] = "[[bench]]" + body.rstrip() + "\n"
    missing = [name for name in names if name not in blocks]
    if missing:
        raise SystemExit(f"benches not found: {' '.join(missing)}")
    return [blocks[name] for name in names]


def main():
    base, source, *names = sys.argv[1:]
    text = Path(base).read_text()
    present = {bench["name"] for bench in tomllib.loads(text).get("bench", [])}
    names = [name for name in names if name not in present]
    print(text.rstrip() + "\n\n# BENCHES ADDED FOR THE CROSSINGS RUN")
    for block in bench_blocks(Path(source).read_text(), names):
        print(block)


if __name__ == "__main__":
    main()
