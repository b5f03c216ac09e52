* OTA active-inductor loads

* Each gate is fed from its drain through Rg, and a 20 uA sink from the bias reference
* holds it about 0.2 V below the drain, so the load needs less headroom than a diode.
.subckt ota_load outp outn gatep gaten vdd vss
xloadp outp gatep vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8
xloadn outn gaten vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8
xrgp outp gatep vss rppd w=0.5e-6 l=20.2e-6
xrgn outn gaten vss rppd w=0.5e-6 l=20.2e-6
.ends
