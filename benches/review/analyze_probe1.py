# Keeper loop and gate sweeps of the TI-ST review probes
import sys
import numpy as np

VDD = 3.3


def load(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] < 2:
        raise ValueError(f"{path}: needs two columns and at least two rows")
    order = np.argsort(data[:, 0])
    return data[order, 0], data[order, 1]


def crossings(zforced, a_of_z, aforced, z_of_a):
    # residual of the loop: g(f(z)) - z
    residual = np.interp(a_of_z, aforced, z_of_a) - zforced
    sign = np.sign(residual)
    index = np.where(sign[:-1] * sign[1:] < 0)[0]
    points = []
    for i in index:
        t = residual[i] / (residual[i] - residual[i + 1])
        z = zforced[i] + t * (zforced[i + 1] - zforced[i])
        points.append((float(np.interp(z, zforced, a_of_z)), float(z)))
    exact = np.where(residual == 0)[0]
    points += [(float(a_of_z[i]), float(zforced[i])) for i in exact]
    return sorted(points)


def rotated(x, y):
    u = (x - y) / np.sqrt(2)
    v = (x + y) / np.sqrt(2)
    order = np.argsort(u)
    return u[order], v[order]


def snm(zforced, a_of_z, aforced, z_of_a, points):
    # curve a: (A, ZA) = (f(z), z); curve b: (a, g(a))
    u1, v1 = rotated(a_of_z, zforced)
    u2, v2 = rotated(aforced, z_of_a)
    grid = np.linspace(max(u1[0], u2[0]), min(u1[-1], u2[-1]), 20001)
    gap = np.interp(grid, u1, v1) - np.interp(grid, u2, v2)
    bounds = sorted((x - y) / np.sqrt(2) for x, y in points)
    lobes = []
    for low, high in zip(bounds[:-1], bounds[1:]):
        inside = (grid > low) & (grid < high)
        lobes.append(float(np.max(np.abs(gap[inside]))) / np.sqrt(2))
    return lobes


def switching(path):
    data = np.loadtxt(path)
    b, a = data[:, 0], data[:, 1]
    high = a >= VDD / 2
    low = np.where(high[:-1] != high[1:])[0]
    return [float(b[i]) for i in low], float(a[0]), float(a[-1])


def main(folder):
    for za_name in ("up", "down"):
        for a_name in ("up", "down"):
            z, a = load(f"{folder}/curve_a_{za_name}.txt")
            x, y = load(f"{folder}/curve_b_{a_name}.txt")
            points = crossings(z, a, x, y)
            text = ", ".join(f"(A={p[0]:.3f}, ZA={p[1]:.3f})" for p in points)
            print(f"curve a {za_name}, curve b {a_name}: {len(points)} crossings {text}")
            if len(points) == 3:
                lobes = snm(z, a, x, y, points)
                print("  SNM lobes V:", [round(s, 3) for s in lobes],
                      "fraction:", [round(s / VDD, 3) for s in lobes])
    for name in ("a", "b"):
        _, first = load(f"{folder}/curve_{name}_up.txt")
        _, second = load(f"{folder}/curve_{name}_down.txt")
        print(f"curve {name} up/down max difference V: {np.max(np.abs(first - second)):.2e}")
    for name in ("up", "down"):
        points, start, end = switching(f"{folder}/gate_{name}.txt")
        print(f"gate sweep {name}: A crosses VDD/2 at B = {points}, A from {start:.3f} to {end:.3f}")


if __name__ == "__main__":
    main(sys.argv[1])
