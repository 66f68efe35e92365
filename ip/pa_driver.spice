* Cascode differential class-AB driver
.subckt pa_driver outp outn inp inn vbd vdd vss
XMp0 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMp1 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMp2 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMp3 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMp4 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMp5 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMp6 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMp7 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMp8 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMp9 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMp10 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMp11 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMp12 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMp13 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMp14 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMp15 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMp16 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMp17 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMp18 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMp19 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMp20 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMp21 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMp22 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMp23 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMp24 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMp25 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMp26 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMp27 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMp28 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMp29 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMp30 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMp31 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMp32 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMp33 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMp34 xp inp vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XCp0 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10
XCp1 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10
XCp2 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10
XCp3 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10
XCp4 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10
XCp5 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10
XCp6 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10
XCp7 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10
XCp8 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10
XCp9 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10
XCp10 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10
XCp11 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10
XCp12 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10
XCp13 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10
XCp14 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10
XCp15 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10
XCp16 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10
XCp17 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10
XCp18 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10
XCp19 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10
XCp20 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10
XCp21 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10
XCp22 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10
XCp23 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10
XCp24 outp vcas xp vss sg13_hv_nmos w=100u l=0.45u ng=10
XMn0 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMn1 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMn2 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMn3 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMn4 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMn5 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMn6 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMn7 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMn8 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMn9 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMn10 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMn11 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMn12 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMn13 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMn14 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMn15 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMn16 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMn17 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMn18 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMn19 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMn20 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMn21 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMn22 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMn23 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMn24 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMn25 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMn26 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMn27 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMn28 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMn29 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMn30 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMn31 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMn32 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMn33 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMn34 xn inn vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XCn0 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10
XCn1 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10
XCn2 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10
XCn3 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10
XCn4 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10
XCn5 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10
XCn6 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10
XCn7 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10
XCn8 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10
XCn9 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10
XCn10 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10
XCn11 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10
XCn12 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10
XCn13 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10
XCn14 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10
XCn15 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10
XCn16 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10
XCn17 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10
XCn18 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10
XCn19 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10
XCn20 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10
XCn21 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10
XCn22 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10
XCn23 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10
XCn24 outn vcas xn vss sg13_hv_nmos w=100u l=0.45u ng=10
XMD0 vbd vbd vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XMD1 vbd vbd vss vss sg13_hv_nmos w=50u l=0.45u ng=5
XR1 vdd vcas vss rppd w=2u l=4u
XC1 vcas vss cap_cmim w=40u l=40u
XCB0 vbd vss cap_cmim w=70u l=70u
XCB1 vbd vss cap_cmim w=70u l=70u
XCB2 vbd vss cap_cmim w=70u l=70u
XCB3 vbd vss cap_cmim w=70u l=70u
.ends
