"""Worst phase margins of the stability bench."""

import sys

from runlog import main_worst

PHASES = ["phi2", "phi1_early", "phi1"]


def booster(name):
    """The worse of the differential and common-mode loops in each phase, and the worst of all."""
    groups = {f"{name}_pm_{phase}_deg": ([f"{name}_{mode}_pm_{phase}_deg" for mode in ("dm", "cm")], min)
              for phase in PHASES}
    groups[f"{name}_pm_deg"] = ([source for sources, _ in groups.values() for source in sources], min)
    return groups


GROUPS = {
    "pm_deg": (["pm_phi2_deg", "pm_phi1_deg", "pm_phi1_early_deg"], min),
    "cm_pm_deg": (["cm_pm_phi1_deg", "cm_pm_phi2_deg"], min),
    **booster("boost_n"),
    **booster("boost_p"),
}

if __name__ == "__main__":
    sys.exit(main_worst(GROUPS))
