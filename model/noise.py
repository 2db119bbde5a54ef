import math

from scipy.constants import Boltzmann

REQUIRED = ("temperature", "cx", "cout", "gm_signal", "phase1", "phase2", "tau", "gm_latch_n",
            "densities_phase1", "density_phase2", "density_phase3")


class NoiseModelError(ValueError):
    """A parameter of the estimate is missing or is no usable number."""


def reset_variance(temperature, capacitance):
    """kT/C of one node, in V^2."""
    return Boltzmann * temperature / capacitance


def integrated_variance(density, time, capacitance):
    """Variance of a capacitor integrating white current noise of one-sided density S (A^2/Hz) for
    a time t: S t / (2 C^2)."""
    return density * time / (2 * capacitance ** 2)


def regenerated_variance(density, tau, capacitance):
    """Variance that white current noise adds on a regenerating node, referred to the start of
    regeneration: S tau / (4 C^2) (the integral of S e^(-2t/tau) / (2 C^2))."""
    return density * tau / (4 * capacitance ** 2)


def _number(parameters, name):
    if name not in parameters:
        raise NoiseModelError(f"noise estimate: parameter {name} is missing")
    value = parameters[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise NoiseModelError(f"noise estimate: parameter {name} is no finite number: {value!r}")
    return float(value)


def _positive(parameters, name):
    value = _number(parameters, name)
    if value <= 0:
        raise NoiseModelError(f"noise estimate: parameter {name} must be positive, got {value!r}")
    return value


def _density(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise NoiseModelError(f"noise estimate: density {name} is no finite number >= 0: {value!r}")
    return float(value)


def estimate(parameters):
    """Input-referred rms noise (V): the total, each contribution by name, and the two phase gains.
    Every variance is differential (dp - dn, op - on). Parameters (SI):
    temperature, cx and cout (per node), gm_signal (signal pair, differential current over
    differential input), phase1 and phase2 (durations), tau, gm_latch_n (differential output current
    over drain-node difference), densities_phase1 (name: differential drain-node current density,
    A^2/Hz), density_phase2 and density_phase3 (differential output current densities)."""
    for name in REQUIRED:
        if name not in parameters:
            raise NoiseModelError(f"noise estimate: parameter {name} is missing")
    temperature = _positive(parameters, "temperature")
    cx, cout = _positive(parameters, "cx"), _positive(parameters, "cout")
    gm_signal, gm_latch_n = _positive(parameters, "gm_signal"), _positive(parameters, "gm_latch_n")
    t1, t2, tau = _positive(parameters, "phase1"), _positive(parameters, "phase2"), _positive(parameters, "tau")
    densities = parameters["densities_phase1"]
    if not isinstance(densities, dict) or not densities:
        raise NoiseModelError(f"noise estimate: densities_phase1 must name at least one density: {densities!r}")
    densities = {name: _density(name, value) for name, value in densities.items()}
    clash = set(densities) & {"reset_drain", "reset_output", "latch_turn_on", "regeneration"}
    if clash:
        raise NoiseModelError(f"noise estimate: density names {sorted(clash)} are taken by other contributions")
    density2 = _density("density_phase2", parameters["density_phase2"])
    density3 = _density("density_phase3", parameters["density_phase3"])

    # Signal gain
    gain1 = gm_signal * t1 / cx
    gain2 = gm_latch_n * t2 / cout
    gain = gain1 * gain2

    # Phase 1, at the drain nodes
    variance = {"reset_drain": 2 * reset_variance(temperature, cx) / gain1 ** 2}
    for name, density in densities.items():
        variance[name] = integrated_variance(density, t1, cx) / gain1 ** 2

    # Phases 2 and 3, at the outputs
    variance["reset_output"] = 2 * reset_variance(temperature, cout) / gain ** 2
    variance["latch_turn_on"] = integrated_variance(density2, t2, cout) / gain ** 2
    variance["regeneration"] = regenerated_variance(density3, tau, cout) / gain ** 2

    return {"total": math.sqrt(sum(variance.values())),
            "contributions": {name: math.sqrt(v) for name, v in variance.items()},
            "gain_phase1": gain1, "gain_phase2": gain2}


def worst(estimates):
    """The name and estimate of the largest total among named estimates."""
    if not estimates:
        raise NoiseModelError("noise estimate: no estimates to pick the worst of")
    name = max(estimates, key=lambda n: estimates[n]["total"])
    return name, estimates[name]
