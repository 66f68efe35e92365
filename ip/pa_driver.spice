* 2.45 GHz cascode differential class-AB driver
.subckt pa_driver outp outn inp inn vbd vdd vss

* The kit model adds a fixed gate resistance of about 35 ohm to every instance, so each device
* is built from 50 um cells. One 3500 um instance would put a pole near 1 GHz in the gate.

* input device, plus side
XMP1 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP2 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP3 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP4 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP5 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP6 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP7 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP8 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP9 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP10 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP11 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP12 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP13 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP14 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP15 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP16 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP17 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP18 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP19 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP20 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP21 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP22 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP23 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP24 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP25 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP26 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP27 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP28 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP29 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP30 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP31 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP32 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP33 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP34 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP35 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP36 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP37 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP38 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP39 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP40 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP41 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP42 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP43 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP44 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP45 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP46 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP47 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP48 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP49 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP50 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP51 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP52 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP53 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP54 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP55 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP56 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP57 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP58 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP59 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP60 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP61 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP62 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP63 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP64 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP65 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP66 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP67 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP68 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP69 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMP70 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB

* cascode, plus side
XCP1 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCP2 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCP3 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCP4 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCP5 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCP6 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCP7 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCP8 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCP9 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCP10 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCP11 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCP12 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCP13 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCP14 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCP15 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCP16 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCP17 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCP18 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCP19 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCP20 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCP21 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCP22 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCP23 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCP24 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCP25 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCP26 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCP27 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCP28 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCP29 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCP30 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCP31 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCP32 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCP33 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCP34 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCP35 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCP36 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCP37 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCP38 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCP39 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCP40 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak

* input device, minus side
XMN1 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN2 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN3 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN4 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN5 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN6 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN7 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN8 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN9 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN10 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN11 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN12 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN13 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN14 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN15 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN16 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN17 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN18 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN19 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN20 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN21 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN22 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN23 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN24 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN25 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN26 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN27 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN28 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN29 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN30 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN31 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN32 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN33 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN34 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN35 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN36 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN37 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN38 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN39 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN40 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN41 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN42 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN43 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN44 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN45 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN46 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN47 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN48 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN49 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN50 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN51 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN52 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN53 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN54 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN55 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN56 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN57 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN58 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN59 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN60 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN61 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN62 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN63 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN64 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN65 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN66 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN67 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN68 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN69 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB
XMN70 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 3500 um a side, near 5 uA/um idle for class AB

* cascode, minus side
XCN1 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCN2 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCN3 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCN4 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCN5 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCN6 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCN7 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCN8 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCN9 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCN10 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCN11 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCN12 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCN13 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCN14 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCN15 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCN16 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCN17 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCN18 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCN19 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCN20 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCN21 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCN22 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCN23 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCN24 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCN25 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCN26 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCN27 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCN28 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCN29 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCN30 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCN31 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCN32 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCN33 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCN34 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCN35 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCN36 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCN37 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCN38 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCN39 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak
XCN40 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10 ; 4000 um keeps the input out of triode at 200 mA peak

* bias diode, 200 um against 3500 um a side
XMD1 vbd vbd vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 1/17.5 of a side, 1.0 mA sets 17.5 mA
XMD2 vbd vbd vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 1/17.5 of a side, 1.0 mA sets 17.5 mA
XMD3 vbd vbd vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 1/17.5 of a side, 1.0 mA sets 17.5 mA
XMD4 vbd vbd vss vss sg13_hv_nmos w=50u l=0.45u ng=5 ; 1/17.5 of a side, 1.0 mA sets 17.5 mA

* centre-tap decoupling
XCB1 vbd vss cap_cmim w=70u l=70u ; 29 pF in all
XCB2 vbd vss cap_cmim w=70u l=70u ; 29 pF in all
XCB3 vbd vss cap_cmim w=70u l=70u ; 29 pF in all
XCB4 vbd vss cap_cmim w=70u l=70u ; 29 pF in all

* cascode gate
XRC vdd vcas vss rppd w=2u l=4u ; about 0.5 kohm damps the gate loop
XCC vcas vss cap_cmim w=40u l=40u ; 2.4 pF holds the gate at AC ground

.ends
