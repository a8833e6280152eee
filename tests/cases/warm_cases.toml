# Warm start cases

# A hand-sized filter at 300 MHz for the periodic model, so that the tests need no tables.
# The values are of the order of the drawn filter at tt.
[model]
fclk = 300e6
gm = 2.76e-3
rout = 268e3
cout = 0.3e-12
cin = 0.6e-12
pole = 1.1e9

[model.values]
r1 = 9.6e3
ron = 400.0
r_side = 13.6e3
ron_side = 566.0
split_side = 0.470588
rf = 33e3
cf = 1.2e-12
cmid = 3e-12
cmid_side = 2.12e-12
ron_up = 200.0
coupling = 10e-12
pin_cap = 100e-15
out_cap = 150e-15
o_cap = 10e-15

# Garbled .ic files. Each edits the rendered file of the hand model with one regular
# expression, which must match exactly once, and parsing must fail with the words given.

[[garbled]]
name = "dropped_node"
pattern = '(?m)^\.ic v\(xdut\.xpath2\.vgp\)=.*\n'
replacement = ''
says = "lacks xdut.xpath2.vgp"

[[garbled]]
name = "twice"
pattern = '(?m)^(\.ic v\(inp\)=.*\n)'
replacement = '\1\1'
says = "inp is set a second time"

[[garbled]]
name = "not_a_number"
pattern = '(?m)^\.ic v\(inn\)=.*$'
replacement = '.ic v(inn)=0.49x'
says = "'0.49x' is not a number"

[[garbled]]
name = "not_finite"
pattern = '(?m)^\.ic v\(inn\)=.*$'
replacement = '.ic v(inn)=nan'
says = "not a finite voltage"

[[garbled]]
name = "no_equals"
pattern = '(?m)^\.ic v\(xdut\.xpath0\.op\)='
replacement = '.ic v(xdut.xpath0.op) '
says = "is not '.ic v(node)=volts'"

[[garbled]]
name = "two_on_a_line"
pattern = '(?m)^(\.ic v\(inn\)=\S+)\n'
replacement = '\1 v(inp)=0.5\n'
says = "is not '.ic v(node)=volts'"

[[garbled]]
name = "unknown_node"
pattern = '(?m)^\.ic v\(xdut\.xpath1\.xbc\.mn\)='
replacement = '.ic v(xdut.xpath1.xbc.mq)='
says = "has xdut.xpath1.xbc.mq beyond"

[[garbled]]
name = "empty"
pattern = '(?s)^.*$'
replacement = ''
says = "lacks inn"
