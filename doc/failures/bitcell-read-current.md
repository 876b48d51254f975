# Bitcell read current above target

With a minimum-length 0.20 um access device and a 0.40 um pull-down, the read current with the bitline at VDD was 60 uA at tt, above the 30 to 50 uA aimed at for the bitline budget. Narrowing the access device to the 0.15 um minimum only brought it to 54 uA, because of the narrow-width effect. The access device now has L = 0.18 um and the pull-down is 0.30 um, which gives 48 uA at tt and 29 uA at sf_hot in the bitcell testbench (benches/bitcell.sp), with a read margin of 241 mV at tt (benches/bitcell_margins.sp).

The read current was later lowered on purpose. Once the wordline fell at SAE and the normal window was sized for 200 mV, 48 uA would have put the normal tap about 40 to 80 ps after the replica wordline and the early tap ahead of it. The access device is now 0.15/1.0 um and the pull-up 0.15/0.5 um, which gives 18 uA at tt and 11 uA at sf_hot in the same testbench, with higher read and write margins (bitcell margins note, Results).
