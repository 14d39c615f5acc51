"""The fixed Monte Carlo seeds of the branch benches.

Sample k of a Monte Carlo row is drawn by ngspice's `setseed MC_SEEDS[k]` then `mc_source`.
The list is written out here once; it is never derived from a commit, a date or a clock.
"""

from __future__ import annotations

from typing import Final

MC_SEEDS: Final[tuple[int, ...]] = (
    1001, 1002, 1003, 1004, 1005, 1006, 1007, 1008, 1009, 1010,
    1011, 1012, 1013, 1014, 1015, 1016, 1017, 1018, 1019, 1020,
    1021, 1022, 1023, 1024, 1025, 1026, 1027, 1028, 1029, 1030,
    1031, 1032, 1033, 1034, 1035, 1036, 1037, 1038, 1039, 1040,
)


def mc_seeds(samples: int) -> tuple[int, ...]:
    """The first `samples` seeds; asking for more than the list holds is an error."""
    if samples < 1 or samples > len(MC_SEEDS):
        raise ValueError(f"samples: {samples} must be between 1 and {len(MC_SEEDS)}")
    return MC_SEEDS[:samples]
