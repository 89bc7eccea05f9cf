"""Chosen candidates against lower refused ones"""

import sys

from calm.study import leakage as study


def main():
    print(f"reading the committed results in {study.DATA}")
    status = 0
    for short, choice in study.committed_choices().items():
        chosen = choice.chosen
        hot, cold = chosen.worst[125].total, chosen.worst[25].total
        print(f"{short}: chosen {chosen.candidate.label}, 125 C {hot.value} pW, "
              f"25 C {cold.value} / {cold.lower_gmin_value} pW, accepted {cold.accepted}")

        # Find rivals no worse at 125 C and lower at 25 C at both gmin values
        for other in choice.eligible:
            if other is chosen or study.target(other, choice.kit) != study.MET:
                continue
            rival_hot, rival_cold = other.worst[125].total, other.worst[25].total
            if rival_hot.value <= hot.value and rival_cold.bound < min(cold.value, cold.lower_gmin_value):
                status = 1
                print(f"  passed over: {other.candidate.label}, 125 C {rival_hot.value} pW, "
                      f"25 C {rival_cold.value} / {rival_cold.lower_gmin_value} pW "
                      f"(bound {rival_cold.bound} pW)")
    return status


if __name__ == "__main__":
    sys.exit(main())
