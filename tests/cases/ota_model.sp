* Linear OTA model for the bench measurement test
* The gain is sign * (a0 / ((1 + s/p1) (1 + s/p2)) + lift * (s/h) / (1 + s/h)) / (1 + s/p3),
* with every element ideal. The test sets the parameters with .param lines of its own.
.subckt ota vdda vss inp inn outp outn vcm iref en

* first pole, gm into R||C
Gfirst 0 first inp inn {a0 / 1k}
Rfirst first 0 1k
Cfirst first 0 {1 / (6.283185307179586 * 1k * p1)}

* second and third poles, unity-gain gm into R||C
Gsecond 0 second first 0 1m
Rsecond second 0 1k
Csecond second 0 {1 / (6.283185307179586 * 1k * p2)}
Gthird 0 third second 0 1m
Rthird third 0 1k
Cthird third 0 {1 / (6.283185307179586 * 1k * p3)}

* high-pass path that lifts the gain above h
Elift liftin 0 inp inn 1
Clift liftin lifted {1 / (6.283185307179586 * 1k * h)}
Rlift lifted 0 1k
Glift 0 third lifted 0 {lift / 1k}

* differential outputs about vcm, and a load for the reference current
Eoutp outp vcm third 0 {sign / 2}
Eoutn outn vcm third 0 {-sign / 2}
Riref iref vss 10k
.ends ota
