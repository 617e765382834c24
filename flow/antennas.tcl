# The detailed routes run longer than the global estimates. A net left over the antenna ratio after
# detailed routing costs a second routing pass with its own pin access, about 4 CPU-minutes, and
# with a margin of 30% one net still was. Nets within 60% of the ratio get their diode or jumper here.
repair_antennas -ratio_margin 60 -iterations $::env(MAX_REPAIR_ANTENNAS_ITER_GRT)
check_antennas
