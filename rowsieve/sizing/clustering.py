# ------------------------------------------------------------------------
# clustering.py  k-means representatives of feasible candidates
# ------------------------------------------------------------------------

import numpy as np
from sklearn.cluster import KMeans


def distinct(candidates):
    """First candidate of each distinct size vector, in the given order."""
    seen = set()
    kept = []
    for candidate in candidates:
        key = tuple(np.round(candidate.sizes, 6))
        if key not in seen:
            seen.add(key)
            kept.append(candidate)
    return kept


def normalise(points, lower, upper):
    return (np.asarray(points, dtype=float) - lower) / (upper - lower)


def best_objective(members):
    """Smallest area, equal areas broken on the candidate id.

    Area is the one objective known before the Monte Carlo run, so it is
    the best-objective figure here.
    """
    return min(members, key=lambda candidate: (round(candidate.area, 9), candidate.ident))


def representatives(candidates, count, lower, upper, seed):
    """Clusters of the feasible candidates and the member of each that is simulated.

    Returns a list of (representative, members). Duplicates are removed
    first, k never exceeds the distinct candidates, and empty clusters
    give no representative.
    """
    unique = distinct(candidates)
    clusters = min(count, len(unique))
    if clusters == 0:
        return []

    # group duplicates with the distinct candidate they repeat
    keys = [tuple(np.round(candidate.sizes, 6)) for candidate in unique]
    points = normalise([candidate.sizes for candidate in unique], lower, upper)
    if clusters == 1:
        labels = np.zeros(len(unique), dtype=int)
    else:
        model = KMeans(n_clusters=clusters, init="k-means++", n_init=10, random_state=seed)
        labels = model.fit_predict(points)
    label_of = dict(zip(keys, labels))

    groups = {}
    for candidate in candidates:
        label = label_of[tuple(np.round(candidate.sizes, 6))]
        groups.setdefault(int(label), []).append(candidate)
    return [(best_objective(members), members) for _, members in sorted(groups.items()) if members]
