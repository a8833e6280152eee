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

[[case]]
name = "gain_row_at_500"
file = "signoff/npath300.limits.toml"
pattern = '(?m)^(min = 8\nunit = "dB"\n)at = \{fclk = \[100e6, 300e6\]\}'
replacement = '\1at = {fclk = [100e6, 500e6]}'
says = "gain at 500 MHz"

[[case]]
name = "gain_clock_garbled"
file = "signoff/npath300.limits.toml"
pattern = 'at = \{fclk = 500e6\}'
replacement = 'at = {fclk = "500e6"}'
says = "spec gain_500: at.fclk entry '500e6' is not a positive number of Hz"

[[case]]
name = "no_binding_gain_row"
file = "signoff/npath300.limits.toml"
pattern = '(?m)^name = "gain"$'
replacement = 'name = "gain_binding"'
says = "no binding row named gain"
