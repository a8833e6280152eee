# Limits files whose gain clocks kit.clocked_rows must refuse

# Each case edits a copy of signoff/npath300.limits.toml with one regular expression, which
# must match exactly once. The gain_500 row holds the only scalar fclk of the file.

[[case]]
name = "string"
pattern = 'at = \{fclk = 500e6\}'
replacement = 'at = {fclk = "500e6"}'
says = "spec gain_500: at.fclk entry '500e6' is not a positive number of Hz"

[[case]]
name = "negative"
pattern = 'at = \{fclk = 500e6\}'
replacement = 'at = {fclk = -500e6}'
says = "spec gain_500: at.fclk entry -500000000.0 is not a positive number of Hz"

[[case]]
name = "zero"
pattern = 'at = \{fclk = 500e6\}'
replacement = 'at = {fclk = 0}'
says = "spec gain_500: at.fclk entry 0 is not a positive number of Hz"

[[case]]
name = "true"
pattern = 'at = \{fclk = 500e6\}'
replacement = 'at = {fclk = true}'
says = "spec gain_500: at.fclk entry True is not a positive number of Hz"

[[case]]
name = "nan"
pattern = 'at = \{fclk = 500e6\}'
replacement = 'at = {fclk = nan}'
says = "spec gain_500: at.fclk entry nan is not a positive number of Hz"

[[case]]
name = "infinite"
pattern = 'at = \{fclk = 500e6\}'
replacement = 'at = {fclk = inf}'
says = "spec gain_500: at.fclk entry inf is not a positive number of Hz"

[[case]]
name = "string_in_list"
pattern = '(?m)^(max = 1\.5\nunit = "dB"\n)at = \{fclk = \[100e6, 300e6\]\}'
replacement = '\1at = {fclk = [100e6, "300 MHz"]}'
says = "spec gain_prediction: at.fclk entry '300 MHz' is not a positive number of Hz"

[[case]]
name = "empty_list"
pattern = 'at = \{fclk = 500e6\}'
replacement = 'at = {fclk = []}'
says = "spec gain_500: at.fclk is an empty list"

[[case]]
name = "at_not_table"
pattern = 'at = \{fclk = 500e6\}'
replacement = 'at = 500e6'
says = "spec gain_500: at = 500000000.0 is not a table"

[[case]]
name = "row_twice"
pattern = 'name = "gain_500"'
replacement = 'name = "gain"'
says = "spec gain appears twice"

[[case]]
name = "nokit"
pattern = '(?m)^kit = .*$'
replacement = 'kit = "nokit"'
says = "kit 'nokit' is not supported"

[[case]]
name = "not_toml"
pattern = '(?m)^kind = "analog"$'
replacement = 'kind = "analog'
says = "not readable"
