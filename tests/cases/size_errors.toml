# Design files that atalaya size ota must refuse

# Each case edits the committed design file with one regular expression, which must
# match exactly once. The tables are in place, so the refusal comes from the design file.

[[case]]
name = "nokit"
pattern = '(?m)^kit = .*$'
replacement = 'kit = "nokit"'
says = "kit 'nokit' is not supported"

[[case]]
name = "not_toml"
pattern = '(?m)^\[ota\]$'
replacement = '[ota'
says = "not valid TOML"

[[case]]
name = "missing_vcm"
pattern = '(?m)^vcm = .*\n'
replacement = ''
says = "design.vcm is missing"
