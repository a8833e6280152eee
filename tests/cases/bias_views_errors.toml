# Bias cell and enable kick cases

# Each case edits the committed design file with one regular expression, which must
# match exactly once. A [[case]] must be refused with the text in says, and a [[limit]]
# sits on a limit and must load.

[[case]]
name = "missing_resistor_width"
pattern = '(?m)(^\[bias\.resistors\]\n)width = .*\n'
replacement = '\1'
says = "bias.resistors.width is missing"

[[case]]
name = "garbled_reference_length"
pattern = '(?m)^reference_length = .*$'
replacement = 'reference_length = "long"'
says = "bias.resistors.reference_length = 'long' is not a number"

[[case]]
name = "divider_units_one_number"
pattern = '(?m)^divider_units = .*$'
replacement = 'divider_units = [6]'
says = "bias.resistors.divider_units = [6] must be two whole numbers"

[[case]]
name = "divider_units_string"
pattern = '(?m)^divider_units = .*$'
replacement = 'divider_units = "4 2"'
says = "bias.resistors.divider_units = '4 2' must be two whole numbers"

[[case]]
name = "decoupling_side_over"
pattern = '(?m)^decoupling_side = .*$'
replacement = 'decoupling_side = 31'
says = "bias.decoupling_side = 31 um is outside the MIM generator's 2 to 30 um"

[[case]]
name = "missing_bias_role"
pattern = '(?m)^nref_wide = .*\n'
replacement = ''
says = "bias.devices.nref_wide is missing"

[[case]]
name = "vnc_side_under"
pattern = '(?m)^vnc_side = .*$'
replacement = 'vnc_side = 1.9'
says = "ota.kick.vnc_side = 1.9 um is outside the MIM generator's 2 to 30 um"

[[case]]
name = "missing_kick_table"
pattern = '(?m)^\[ota\.kick\]\n(\w+ = .*\n)+'
replacement = ''
says = "ota.kick is missing"

[[limit]]
name = "decoupling_side_on_limit"
pattern = '(?m)^decoupling_side = .*$'
replacement = 'decoupling_side = 30'

[[limit]]
name = "vnc_side_on_limit"
pattern = '(?m)^vnc_side = .*$'
replacement = 'vnc_side = 2.0'
