name = "sar10"
kit = "ihp-sg13g2"
bits = 10
sample_rate_sps = 1e6
vdd_v = 1.2
vref_v = 1.2

# INPUT RANGE
[input]
min_v = 0.0                 # each of vinp, vinn
max_v = 1.2
vcms_v = 0.6                # from the vcm pin
full_scale_diff_v = 1.2     # differential peak, +-vref
full_scale_cm_v = 0.6       # input common mode at which full scale holds

[enob]
target_bits = 7.5
backoff_db = 0.5            # input at -0.5 dBFS

# DAC
[dac]
corner = "slow"             # settling holds at this corner
dnl_lsb = 0.35              # the capacitors' and the offset's share of the 0.5 LSB dnl row, mean plus 3 sigma at the carries
settling_lsb = 0.25         # left in each bit's connection when the step delay ends, and in each precharge step
search_fraction = 0.6       # of the hold phase that the decisions may take
precharge_fraction = 0.8    # of the track phase that the precharge steps and the LSB sharing take

# COMPARATOR
[comparator]
corner = "slow"             # noise and decision time hold at this corner
noise_target_uv = 300
noise_limit_uv = 400
raw_offset_sigma_mv = 2.5   # before the trim, at typical
calibrated_offset_mv = 0.35 # mean plus 3 sigma after the trim search
trim_step_mv = 0.25         # at every corner
input_capacitance_ff = 40   # each input while held
held_switch_capacitance_ff = 20  # DAC, bootstrap and calibration switches on VP and VN, until they are extracted
decision_time_ns = 10
decision_input_mv = 1.0
energy_pj = 0.25            # a decision, at typical

# TRACK-AND-HOLD
[track_hold]
corner = "slow"             # settling and boost hold at this corner
pre_boost_ns = 100          # transmission gates bring VP and VN to the inputs before the boost
settling_lsb = 0.25         # of a full-scale step at the end of track
boost_overdrive = 0.9       # of vdd on the switch gate after sharing with its load
cm_error_mv = 12            # held common mode against VcmS over the single-ended range

# NOISE BUDGET
# Input-referred rms at the budget corner, held against the ENOB allowance there.
[noise_budget]
corner = "slow"
sampling_ktc_mv = 0.12
precharge_ktc_mv = 0.1
comparator_noise_mv = 0.85
switch_settling_mv = 1.0
dac_weight_mv = 1.0
code_offset_mv = 0.4

# CORNERS
[[corner]]
name = "typical"
process = "tt"
vdd_v = 1.2
temp_c = 27
res = "typ"
cap = "typ"

[[corner]]
name = "slow"
process = "ss"
vdd_v = 1.08
temp_c = 125
res = "wcs"
cap = "wcs"

[[corner]]
name = "fast"
process = "ff"
vdd_v = 1.32
temp_c = -40
res = "bcs"
cap = "bcs"
