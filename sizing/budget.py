# Budgets of the elliptic ladder

R0 = 750e3
EDGE_HZ = 20e3
VDD = 1.2
VDD_LOW = 1.14
VDD_HIGH = 1.26
LOAD_C = 1e-12

# multiple-input OTA with one output stage
OTA_CURRENT_MAX = 0.8e-6
BIAS_INPUT = 48e-9
# bias range that the bias cell's rows allow
BIAS_LOW = 43.2e-9
BIAS_HIGH = 67.2e-9
TAIL_CURRENT = 288e-9
OUTPUT_CURRENT = 432e-9
CG = 0.5e-12
CG_UNITS = 2
SIGNAL_PEAK = 0.1
BANDWIDTH_MIN = 50 * EDGE_HZ
PHASE_MARGIN_MIN = 60.0
SATURATION_MARGIN_MIN = 0.100
TAIL_HEADROOM_MIN = 0.180
PSEUDO_CORNER_MAX = 50.0
PSEUDO_MARGIN = 1.15

# Design the loop above the floors, because the loop model reads the unity
# frequency about 10 percent high and the extracted layout of the first
# mi_ota read 4 to 5 degrees of phase margin under its schematic.
BANDWIDTH_ALLOWANCE = 1.10
PHASE_MARGIN_ALLOWANCE = 7.5

# VD-DIBA of two multiple-input OTAs, the plan's 1.2 uA and 0.8 uA
VD_DIBA_CURRENT_MAX = 2.0e-6
# The transconductor's negative gate takes x with more weight than its positive
# gate takes z, so that the z output resistance Rset (1 + A beta)/(1 - A (alpha - beta))
# stays positive over mismatch; a design review found that equal weights leave it
# near the sign change.
GATE_TILT = 0.01

# Differencing unit: lag of w at the edge, and the lossless simulator's capacitor on its w
DIFFERENCE_LAG_MAX = 1.2
SIMULATOR_C = 13.1e-12
# The loop model of the differencing unit only screens candidates, which a
# simulation of the schematic then judges. The extracted cell read 1.09 to 1.11
# times the schematic's lag with the mi_ota as OTA2, and 1.05 times with the
# first mi_ota_diff. That mi_ota_diff read its margin 6 to 9.5 degrees under the
# model with every load on w, more than the mi_ota's 7.5 degrees.
LAG_ALLOWANCE = 1.3
EXTRACTED_LAG_ALLOWANCE = 1.12
DIFFERENCE_MARGIN_ALLOWANCE = 10.0

# 3-bit trim, one factor on every resistor of the filter
TRIM_STEP = 1.1347
TRIM_FACTORS = tuple(0.64 * TRIM_STEP ** code for code in range(8))
