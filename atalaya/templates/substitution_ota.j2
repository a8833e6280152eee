.subckt {{ name }} vdda vss inp inn outp outn vcm iref en
* OTA macromodel at fclk {{ fclk_mhz }} MHz: gm {{ "%.6g" | format(gm) }} S, rout {{ "%.6g" | format(rout) }} ohm, further pole {{ "%.6g" | format(pole) }} Hz

* further pole at xp and xn, each at half the differential input
Gxp xp vss inn inp 0.5
Gxn xn vss inp inn 0.5
Rxp xp vss 1
Rxn xn vss 1
Cxp xp vss {{ "%.6g" | format(pole_capacitance) }}
Cxn xn vss {{ "%.6g" | format(pole_capacitance) }}

* outputs, each lifted by gm v(x), with the common mode held at vcm through rout
Gop vss outp xp vss {{ "%.6g" | format(gm) }}
Gon vss outn xn vss {{ "%.6g" | format(gm) }}
Rop outp vcm {{ "%.6g" | format(rout) }}
Ron outn vcm {{ "%.6g" | format(rout) }}
Cop outp vss {{ "%.6g" | format(cout) }}
Con outn vss {{ "%.6g" | format(cout) }}

* input capacitance
Cip inp vss {{ "%.6g" | format(cin) }}
Cin inn vss {{ "%.6g" | format(cin) }}
.ends
