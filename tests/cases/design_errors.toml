# Design file cases

# Each case edits the committed design file with one regular expression, which must
# match exactly once, so a case that no longer fits the design file fails loudly.

[[case]]
name = "missing_kit"
pattern = '(?m)^kit = .*\n'
replacement = ''
says = "design.kit is missing"

[[case]]
name = "nokit"
pattern = '(?m)^kit = .*$'
replacement = 'kit = "nokit"'
says = "design.kit = 'nokit' is not a kit"

[[case]]
name = "missing_sense_length"
pattern = '(?m)^l = .*\n'
replacement = ''
says = "ota.sense.l is missing"

[[case]]
name = "missing_role"
pattern = '(?m)^pcas = .*\n'
replacement = ''
says = "ota.devices.pcas is missing"

[[case]]
name = "missing_finger_count"
pattern = '(?m)^(ncas = \{ w = [^,]+, l = [^,]+), nf = [^}]+'
replacement = '\1 '
says = "ota.devices.ncas.nf is missing"

[[case]]
name = "garbled_width"
pattern = '(?m)^(input = \{ w = )[^,]+'
replacement = '\1"wide"'
says = "ota.devices.input.w = 'wide' is not a number"

[[case]]
name = "garbled_syntax"
pattern = '(?m)^vdd = .*$'
replacement = 'vdd = 1..5'
says = "not valid TOML"

[[case]]
name = "vcm_not_finite"
pattern = '(?m)^vcm = .*$'
replacement = 'vcm = nan'
says = "design.vcm = nan must be positive and finite"

[[case]]
name = "negative_iref"
pattern = '(?m)^iref = .*$'
replacement = 'iref = -10e-6'
says = "ota.iref = -1e-05 must be positive and finite"

[[case]]
name = "length_under_minimum"
pattern = '(?m)^(switch = \{ w = [^,]+, l = )[^,]+'
replacement = '\g<1>0.34'
says = "ota.devices.switch.l = 0.34 is below the minimum of 0.35 um"

[[case]]
name = "finger_under_minimum"
pattern = '(?m)^ref = \{[^}]*\}'
replacement = 'ref = { w = 0.83, l = 1.0, nf = 2 }'
says = "ota.devices.ref w/nf = 0.415 um is below the minimum finger width"

[[case]]
name = "fractional_fingers"
pattern = '(?m)^(mirror = \{ w = [^,]+, l = [^,]+, nf = )[^ }]+'
replacement = '\g<1>2.5'
says = "ota.devices.mirror.nf = 2.5 must be a whole number"

[[case]]
name = "no_segments"
pattern = '(?m)^segments = .*$'
replacement = 'segments = 0'
says = "ota.sense.segments = 0 must be at least 1"

[[case]]
name = "sense_under_minimum"
pattern = '(?m)^w = .*$'
replacement = 'w = 0.34'
says = "ota.sense.w = 0.34 is below the minimum of 0.35 um"

[[case]]
name = "vcm_above_vdd"
pattern = '(?m)^vcm = .*$'
replacement = 'vcm = 1.6'
says = "design.vcm = 1.6 must be below design.vdd"

# Edits that sit exactly on a limit, which the loader must accept.

[[limit]]
name = "length_at_minimum"
pattern = '(?m)^(switch = \{ w = [^,]+, l = )[^,]+'
replacement = '\g<1>0.35'

[[limit]]
name = "finger_at_minimum"
pattern = '(?m)^ref = \{[^}]*\}'
replacement = 'ref = { w = 0.84, l = 1.0, nf = 2 }'

[[limit]]
name = "sense_at_minimum"
pattern = '(?m)^w = .*$'
replacement = 'w = 0.35'

# A design file that loads but whose testbenches can't be made, which only emit refuses
[[emit_case]]
name = "fclk_off_the_sweep_grid"
pattern = '(?m)^fclk = 300000000$'
replacement = 'fclk = 301000000'
says = "the sweep testbench can't be made: fclk 3.01e+08 Hz is no whole multiple of the sweep's 2 MHz grid"
