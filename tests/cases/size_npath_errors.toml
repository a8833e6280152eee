# Input files that atalaya size npath must refuse

# Each case edits one file of a copy with one regular expression, which must match exactly
# once. The tables are in place, so the refusal comes from the edited file.

[[case]]
name = "no_ota"
file = "designs/npath300/design.toml"
pattern = '(?ms)^\[ota\]$.*?(?=^\[bias\]$)'
replacement = ''
says = "ota.iref is missing; run atalaya size ota first"

[[case]]
name = "not_toml"
file = "designs/npath300/design.toml"
pattern = '(?m)^\[ota\]$'
replacement = '[ota'
says = "not valid TOML"

[[case]]
name = "nokit"
file = "signoff/npath300.limits.toml"
pattern = '(?m)^kit = .*$'
replacement = 'kit = "nokit"'
says = "kit 'nokit' is not supported"
