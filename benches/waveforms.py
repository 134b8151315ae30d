"""Waveform helpers shared by the benches: ngspice's binary raw file and threshold crossings."""
import pathlib

import numpy as np


def read_raw(path):
    """ngspice binary raw file (one real plot) -> dict name -> numpy array."""
    data = pathlib.Path(path).read_bytes()
    k = data.index(b"Binary:\n")
    head = data[:k].decode(errors="replace").splitlines()
    nvar = int(next(l for l in head if l.startswith("No. Variables:")).split(":")[1])
    npts = int(next(l for l in head if l.startswith("No. Points:")).split(":")[1])
    iv = head.index("Variables:")
    names = [head[iv + 1 + n].split()[1].lower() for n in range(nvar)]
    arr = np.frombuffer(data[k + 8:k + 8 + 8 * nvar * npts], dtype="<f8")
    npts = len(arr) // nvar    # a run cut short writes fewer points than its header says
    arr = arr[:npts * nvar].reshape(npts, nvar)
    return {n: arr[:, j] for j, n in enumerate(names)}


def crossings(t, v, th, rising=True):
    """Times where v crosses th (upwards or downwards), interpolated linearly."""
    if rising:
        i = np.nonzero((v[:-1] < th) & (v[1:] >= th))[0]
    else:
        i = np.nonzero((v[:-1] > th) & (v[1:] <= th))[0]
    return t[i] + (th - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])

