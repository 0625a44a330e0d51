"""Runs that signoff sim will start for one bench"""

import itertools
import sys
import tomllib

def rows(path):
    with open(path, "rb") as stream:
        data = tomllib.load(stream)
    found = list(data.get("spec", []))
    for include in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        found += rows(include)
    return found


def main(config, name, corners, conditions, samples):
    override = {key.lower(): value.split(",") for key, value in (word.split("=", 1) for word in conditions.split())}
    given = int(samples) if samples else None
    chosen = [row for row in rows(config) if row.get("figure", "").split(".")[0] == name
              and not (row.get("samples") and given == 0)]
    if not any(row.get("samples") or not given for row in chosen):
        chosen.append({"samples": given or 0})
    plain, mismatch = {}, {}
    for row in chosen:
        count = row.get("samples", 0) and (given or row["samples"])
        at = {key.lower(): value if isinstance(value, list) else [value] for key, value in row.get("at", {}).items()}
        at.update(override)
        for corner in corners.split(","):
            for values in itertools.product(*(at[key] for key in sorted(at))):
                point = " ".join([corner] + [f"{key}={value}" for key, value in zip(sorted(at), values)])
                if count:
                    mismatch[point] = max(mismatch.get(point, 0), count)
                else:
                    plain[point] = 1
    total = len(plain) + sum(mismatch.values())
    print(f"bench: signoff sim starts {total} run{'s' * (total != 1)} of {name}, with no output until the last has ended:")
    for point in plain:
        print(f"bench:   {point}")
    for point, count in mismatch.items():
        print(f"bench:   {point}, {count} mismatch samples")


if __name__ == "__main__":
    main(*sys.argv[1:])
