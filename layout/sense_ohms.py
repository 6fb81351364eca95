import argparse

import numpy as np


def read(path):
    devices, resistors = [], []
    for line in open(path):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].upper().startswith("RW"):
            resistors.append((fields[1], fields[2], float(fields[3])))
        elif fields[0].upper().startswith("X"):
            devices.append(fields)
    return devices, resistors


def ohms(resistors, start, end):
    """Effective resistance between two nodes of the wiring network."""
    if start == end:
        return 0.0
    reached, frontier = {start}, [start]
    while frontier:
        node = frontier.pop()
        for a, b, _ in resistors:
            for here, there in ((a, b), (b, a)):
                if here == node and there not in reached:
                    reached.add(there)
                    frontier.append(there)
    if end not in reached:
        raise SystemExit(f"{start} and {end} are not joined by wiring")
    resistors = [r for r in resistors if r[0] in reached]
    nodes = sorted(reached)
    index = {n: i for i, n in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for a, b, value in resistors:
        g = 1.0 / value
        i, j = index[a], index[b]
        matrix[i, i] += g
        matrix[j, j] += g
        matrix[i, j] -= g
        matrix[j, i] -= g
    # ground the far end, drive 1 A into the near end
    keep = [i for i in range(len(nodes)) if i != index[end]]
    current = np.zeros(len(nodes))
    current[index[start]] = 1.0
    voltage = np.linalg.solve(matrix[np.ix_(keep, keep)], current[keep])
    return float(voltage[keep.index(index[start])])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("--ground", default="vss")
    arguments = parser.parse_args()
    devices, resistors = read(arguments.netlist)
    sense = [d for d in devices if d[-1].lower() == "rsil" or "rsil" in d]
    npn = [d for d in devices if "npn13g2" in [f.lower() for f in d]]
    rs = sense[0]
    emitters = {d[3] for d in npn if d[1] == npn[0][1]}

    # the rsil head next to the emitters, and the one on the ground side
    near, far = rs[1], rs[2]
    emitter = sorted(emitters)[0]
    if near.split("__")[0].lower() == arguments.ground:
        near, far = far, near
    upper = ohms(resistors, emitter, near)
    lower = ohms(resistors, far, arguments.ground)
    print(f"sense_emitter_ohm = {upper:.3f}")
    print(f"sense_ground_ohm = {lower:.3f}")
    print(f"sense_series_ohm = {upper + lower:.3f}")


if __name__ == "__main__":
    main()
