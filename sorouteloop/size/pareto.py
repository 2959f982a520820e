"""Pareto front, knee point and hypervolume over the objectives (all turned into minimisation)."""
from __future__ import annotations

import numpy as np

from sorouteloop.size.evaluate import DIRECTIONS


def as_min(values: dict[str, float]) -> np.ndarray:
    """Objective values (in their dict order) with the maximised ones negated."""
    return np.array([-v if DIRECTIONS[k] == "maximize" else v for k, v in values.items()], dtype=float)


def dominates(a: np.ndarray, b: np.ndarray) -> bool:
    return bool(np.all(a <= b) and np.any(a < b))


def front_mask(points: np.ndarray) -> np.ndarray:
    """Non-dominated rows of a (n, k) minimisation array (duplicates all kept)."""
    n = len(points)
    keep = np.ones(n, dtype=bool)
    for i in range(n):
        if keep[i]:
            dom = np.all(points[i] <= points, axis=1) & np.any(points[i] < points, axis=1)
            keep &= ~dom
    return keep


def knee(points: np.ndarray) -> int:
    """Index of the point nearest the utopia corner after scaling each objective to [0, 1]."""
    lo, hi = points.min(axis=0), points.max(axis=0)
    span = np.where(hi > lo, hi - lo, 1.0)
    return int(np.argmin(np.linalg.norm((points - lo) / span, axis=1)))


def _hv2d(pts: np.ndarray, ref: np.ndarray) -> float:
    pts = pts[np.all(pts < ref, axis=1)]
    if not len(pts):
        return 0.0
    pts = pts[np.argsort(pts[:, 0])]
    area, y_cur = 0.0, ref[1]
    xs = list(pts[:, 0]) + [ref[0]]
    for i, (x, y) in enumerate(pts):
        y_cur = min(y_cur, y)
        area += (xs[i + 1] - x) * (ref[1] - y_cur)
    return area


def hypervolume(points: np.ndarray, ref: np.ndarray) -> float:
    """Dominated volume of 2-D or 3-D minimisation points below ``ref`` (slicing along the last axis)."""
    points = np.asarray(points, dtype=float)
    points = points[np.all(points < ref, axis=1)] if len(points) else points.reshape(0, len(ref))
    if not len(points):
        return 0.0
    if points.shape[1] == 2:
        return _hv2d(points, ref)
    order = np.argsort(points[:, -1])
    pts = points[order]
    zs = list(pts[:, -1]) + [ref[-1]]
    vol = 0.0
    for i in range(len(pts)):
        dz = zs[i + 1] - zs[i]
        if dz > 0:
            vol += dz * _hv2d(pts[: i + 1, :-1], ref[:-1])
    return vol


def normaliser(points: np.ndarray, margin: float = 0.1) -> tuple[np.ndarray, np.ndarray]:
    """(lo, span) that map the given points into [0, 1]; the reference point is then 1 + margin."""
    lo, hi = points.min(axis=0), points.max(axis=0)
    return lo, np.where(hi > lo, hi - lo, 1.0)


def normalised_hv(points: np.ndarray, lo: np.ndarray, span: np.ndarray, margin: float = 0.1) -> float:
    if not len(points):
        return 0.0
    return hypervolume((np.asarray(points) - lo) / span, np.full(len(lo), 1.0 + margin))
