"""Worst phase margins of the stability bench."""

import sys

from runlog import main_worst

GROUPS = {
    "pm_deg": (["pm_phi2_deg", "pm_phi1_deg", "pm_phi1_early_deg"], min),
    "cm_pm_deg": (["cm_pm_phi1_deg", "cm_pm_phi2_deg"], min),
    "boost_n_pm_deg": (["boost_n_dm_pm_deg", "boost_n_cm_pm_deg"], min),
    "boost_p_pm_deg": (["boost_p_dm_pm_deg", "boost_p_cm_pm_deg"], min),
}

if __name__ == "__main__":
    sys.exit(main_worst(GROUPS))
