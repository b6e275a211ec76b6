# ------------------------------------------------------------------------
# optimizer.py  NSGA-II with k-means Monte Carlo representatives
# ------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import numpy as np
from pymoo.algorithms.moo.nsga2 import NSGA2
from pymoo.core.evaluator import Evaluator
from pymoo.core.problem import Problem
from pymoo.core.repair import Repair
from pymoo.problems.static import StaticProblem
from pymoo.util.nds.non_dominated_sorting import NonDominatedSorting

from rowsieve.sizing import clustering, corners, equations, population, runner

VDD = 1.62
OFFSET_CORNER = ("tt", 27)
NOMINAL_PART = 10
SIGMA_FLOOR_MV = 0.1
SCORE_FLOOR = -1e9


@dataclass
class Settings:
    generations: int = 20
    size: int = 20
    seed: int = 1
    most_clusters: int = 6
    alpha: float = 2.0
    target_yield: float = 0.99
    confidence_sigmas: float = 3.0
    error: float = 0.04
    sample_cap: int = 200
    monte_carlo_seed: int = 11
    offset_parts: int = 4
    workers: int = 4
    samples: int = 0

    def sample_count(self):
        if self.samples:
            return self.samples
        return equations.sample_count(self.target_yield, self.confidence_sigmas, self.error, self.sample_cap)


@dataclass
class Candidate:
    ident: int
    generation: int
    sizes: np.ndarray
    area: float = 0.0
    nominal: dict = field(default_factory=dict)
    miss: float = 0.0
    cluster: int = -1
    representative: bool = False
    statistics: dict = field(default_factory=dict)
    pass_fraction: float = math.nan
    score: float = math.nan
    samples: dict = field(default_factory=dict)

    @property
    def feasible(self):
        return self.miss == 0.0

    @property
    def yield_value(self):
        """Negative normalised miss when infeasible, else the per-sample yield."""
        if not self.feasible:
            return -self.miss
        return math.exp(self.score) if not math.isnan(self.score) else math.nan


class Snap(Repair):
    def _do(self, problem, X, **kwargs):
        return population.snap(X)


# ------------------------------------------------------------------------
# simulation
# ------------------------------------------------------------------------
def split(count, parts):
    base, extra = divmod(count, parts)
    return [base + (1 if part < extra else 0) for part in range(parts) if base + (1 if part < extra else 0)]


def nominal_jobs(candidates, conditions):
    sizes = [population.as_dict(candidate.sizes) for candidate in candidates]
    count = len(sizes)
    jobs = [
        runner.Job("butterfly", sizes, count, *conditions["snm_mv"], VDD, tag="nominal_butterfly"),
        runner.Job("write_margin", sizes, count, *conditions["margin_mv"], VDD, tag="nominal_write"),
        runner.Job("read_current", sizes, count, *conditions["read_ua"], VDD, tag="nominal_read"),
    ]
    start = 0
    for part in split(count, math.ceil(count / NOMINAL_PART)):
        jobs.append(runner.Job("offset", sizes[start:start + part], part, *OFFSET_CORNER, VDD, tag="nominal_offset"))
        start += part
    return jobs


def monte_carlo_jobs(candidate, conditions, settings):
    """One fixed-seed run of N samples: N instances a deck.

    The offset's N instances are spread over a few decks, each with its own
    fixed seed, because ngspice's subcircuit expansion grows with the square
    of the instance count and one deck of 56 sense amplifiers with their
    output latches takes about six minutes.
    """
    sizes = [population.as_dict(candidate.sizes)]
    count = settings.sample_count()
    seed = settings.monte_carlo_seed
    tag = f"c{candidate.ident}"
    jobs = [
        runner.Job("butterfly", sizes, count, *conditions["snm_mv"], VDD, True, seed, f"{tag}_butterfly"),
        runner.Job("write_margin", sizes, count, *conditions["margin_mv"], VDD, True, seed, f"{tag}_write"),
    ]
    for part, share in enumerate(split(count, settings.offset_parts)):
        jobs.append(runner.Job("offset", sizes, share, *OFFSET_CORNER, VDD, True, seed + part, f"{tag}_offset"))
    return jobs


def apply_nominal(candidates, results):
    snm, write, read = results[0]["snm_mv"], results[1]["margin_mv"], results[2]["read_ua"]
    offset = [value for part in results[3:] for value in part["offset_mv"]]
    for number, candidate in enumerate(candidates):
        candidate.nominal = {"snm_mv": snm[number], "margin_mv": write[number],
                             "offset_mv": offset[number], "read_ua": read[number]}
        candidate.miss = equations.constraint_miss(snm[number], write[number], offset[number], read[number])


def apply_monte_carlo(candidate, results):
    snm = results[0]["snm_mv"]
    write = results[1]["margin_mv"]
    offset = [value for part in results[2:] for value in part["offset_mv"]]
    stats = {}
    for name, values in (("snm_mv", snm), ("margin_mv", write), ("offset_mv", offset)):
        mean, sigma = equations.statistics(values)
        stats[name] = (mean, max(sigma, SIGMA_FLOOR_MV))
    candidate.statistics = stats
    candidate.pass_fraction = equations.pass_fraction(snm, write, offset)
    candidate.score = max(SCORE_FLOOR, equations.yield_score(stats["snm_mv"], stats["margin_mv"], stats["offset_mv"]))
    candidate.samples = {"snm_mv": snm, "margin_mv": write, "offset_mv": offset}


def run_monte_carlo(simulator, chosen, conditions, settings):
    jobs, spans = [], []
    for candidate in chosen:
        batch = monte_carlo_jobs(candidate, conditions, settings)
        spans.append((len(jobs), len(jobs) + len(batch)))
        jobs += batch
    results = simulator.run(jobs) if jobs else []
    for candidate, (start, stop) in zip(chosen, spans):
        apply_monte_carlo(candidate, results[start:stop])


# ------------------------------------------------------------------------
# search
# ------------------------------------------------------------------------
def worst_conditions(sweep_rows):
    return {figure: corners.worst(sweep_rows, figure) for figure in ("snm_mv", "margin_mv", "read_ua")}


def objectives(candidates):
    F = np.array([[-candidate.score if candidate.feasible else candidate.miss, candidate.area]
                  for candidate in candidates])
    G = np.array([[candidate.miss] for candidate in candidates])
    return F, G


def optimise(settings, simulator, conditions, log=print):
    problem = Problem(n_var=12, n_obj=2, n_ieq_constr=1, xl=population.LOWER, xu=population.UPPER)
    start = population.first_population(settings.size, settings.seed)
    algorithm = NSGA2(pop_size=settings.size, sampling=start, repair=Snap(), eliminate_duplicates=True)
    algorithm.setup(problem, termination=("n_gen", settings.generations), seed=settings.seed, verbose=False)

    everyone, history = [], []
    first_feasible = None
    for generation in range(1, settings.generations + 1):
        offspring = algorithm.ask()
        candidates = []
        for sizes in population.snap(offspring.get("X")):
            candidate = Candidate(len(everyone) + 1, generation, sizes, population.area(sizes))
            everyone.append(candidate)
            candidates.append(candidate)

        # phase one, nominal benches at their worst corners
        apply_nominal(candidates, simulator.run(nominal_jobs(candidates, conditions)))
        feasible = [candidate for candidate in candidates if candidate.feasible]
        if feasible and first_feasible is None:
            first_feasible = generation

        # phase two, Monte Carlo on cluster representatives
        count = equations.cluster_count(generation, first_feasible, settings.generations,
                                        settings.most_clusters, settings.alpha)
        groups = clustering.representatives(feasible, count, population.LOWER, population.UPPER, settings.seed)
        chosen = [leader for leader, _ in groups]
        for leader in chosen:
            leader.representative = True
        run_monte_carlo(simulator, chosen, conditions, settings)
        for label, (leader, members) in enumerate(groups):
            for member in members:
                member.cluster = label
                member.score = leader.score
                if member is not leader:
                    member.pass_fraction = leader.pass_fraction

        offspring.set("ident", np.array([candidate.ident for candidate in candidates]))
        F, G = objectives(candidates)
        Evaluator().eval(StaticProblem(problem, F=F, G=G), offspring)
        algorithm.tell(infills=offspring)

        row = {"generation": generation, "candidates": len(candidates), "feasible": len(feasible),
               "distinct_feasible": len(clustering.distinct(feasible)), "cluster_target": count,
               "clusters": len(groups), "monte_carlo_runs": len(chosen),
               "monte_carlo_samples": len(chosen) * settings.sample_count(),
               "simulator_runs": simulator.runs, "cpu_s": round(simulator.cpu_s, 1)}
        history.append(row)
        log(" ".join(f"{key}={value}" for key, value in row.items()))

    final = [everyone_by_id(everyone, ident) for ident in final_front_ids(algorithm)]
    return everyone, history, final, first_feasible


def everyone_by_id(everyone, ident):
    return everyone[ident - 1]


def final_front_ids(algorithm):
    """Candidates of the final population on its feasible non-dominated front."""
    pop = algorithm.pop
    F, G = pop.get("F"), pop.get("G")
    feasible = np.where(G[:, 0] <= 0)[0]
    if feasible.size == 0:
        return []
    front = NonDominatedSorting().do(F[feasible], only_non_dominated_front=True)
    return [int(ident) for ident in pop.get("ident")[feasible[front]]]


def choose(front, simulator, conditions, settings, log=print):
    """Smallest-area front member accepted on its own Monte Carlo figures.

    A front member that only inherited its cluster's yield gets its own run
    first. Returns the chosen candidate (or None) and the extra runs made.
    """
    extra = 0
    for candidate in sorted(front, key=lambda candidate: (round(candidate.area, 9), candidate.ident)):
        if not candidate.representative and not candidate.statistics:
            run_monte_carlo(simulator, [candidate], conditions, settings)
            extra += 1
        stats = candidate.statistics
        verdict = equations.accepted(stats["snm_mv"], stats["margin_mv"], stats["offset_mv"])
        log(f"front c{candidate.ident} area={candidate.area:.2f} accepted={verdict}")
        if verdict:
            return candidate, extra
    return None, extra
