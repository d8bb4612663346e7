* Geobal supply decoupling

.subckt decap vdd vss

* plates
* Three plates of 6.7 pF, because one MIM device may cover at most 5625 um2.
xc1 vdd plate cap_cmim w=66.8u l=66.8u ; 20 pF in all, which moves the supply loop's resonance below 1 GHz, far from the band
xc2 vdd plate cap_cmim w=66.8u l=66.8u
xc3 vdd plate cap_cmim w=66.8u l=66.8u

* damping
* The two heads add 35e-6/w ohm each, 2.8 ohm of the 8 ohm here, and 0.5 um is the kit's least length.
xr plate vss vss rppd w=25u l=0.5u ; 8.0 ohm at typ, near sqrt(L/C) of 1.5 nH of supply and ground wire against 20 pF, so the loop's Q is near 1
.ends decap
