let drive_in = v({{ source }})
let drive_out = v({{ driven }})
wrdata {{ record }} drive_in drive_out
