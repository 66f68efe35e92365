* pa_core: differential cascode class-AB core with bias mirror and trim DAC
.subckt pa_core outp outn inp inn vg ib th0 th1 th2 th3 th4 th5 th6 th7 vdd vss

* input and cascode cells
* Each side is 50 unit cells (input 96u, cascode 144u) rather than one wide device. The
* kit's model puts a bulk resistance of fixed value in every instance, so a single wide
* device would lose much of its drain power in it at 2.45 GHz.

XMINP1 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCP1 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINP2 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCP2 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINP3 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCP3 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINP4 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCP4 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINP5 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCP5 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINP6 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCP6 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINP7 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCP7 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINP8 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCP8 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINP9 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCP9 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINP10 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCP10 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINP11 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCP11 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINP12 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCP12 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINP13 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCP13 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINP14 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCP14 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINP15 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCP15 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINP16 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCP16 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINP17 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCP17 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINP18 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCP18 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINP19 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCP19 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINP20 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCP20 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINP21 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCP21 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINP22 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCP22 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINP23 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCP23 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINP24 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCP24 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINP25 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCP25 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINP26 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCP26 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINP27 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCP27 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINP28 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCP28 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINP29 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCP29 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINP30 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCP30 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINP31 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCP31 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINP32 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCP32 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINP33 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCP33 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINP34 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCP34 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINP35 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCP35 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINP36 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCP36 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINP37 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCP37 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINP38 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCP38 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINP39 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCP39 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINP40 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCP40 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINP41 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCP41 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINP42 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCP42 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINP43 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCP43 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINP44 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCP44 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINP45 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCP45 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINP46 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCP46 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINP47 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCP47 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINP48 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCP48 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINP49 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCP49 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINP50 drainp inp vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCP50 outp cascode drainp vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V

XMINN1 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCN1 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINN2 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCN2 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINN3 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCN3 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINN4 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCN4 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINN5 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCN5 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINN6 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCN6 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINN7 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCN7 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINN8 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCN8 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINN9 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCN9 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINN10 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCN10 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINN11 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCN11 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINN12 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCN12 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINN13 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCN13 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINN14 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCN14 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINN15 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCN15 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINN16 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCN16 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINN17 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCN17 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINN18 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCN18 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINN19 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCN19 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINN20 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCN20 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINN21 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCN21 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINN22 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCN22 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINN23 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCN23 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINN24 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCN24 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINN25 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCN25 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINN26 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCN26 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINN27 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCN27 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINN28 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCN28 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINN29 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCN29 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINN30 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCN30 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINN31 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCN31 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINN32 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCN32 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINN33 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCN33 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINN34 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCN34 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINN35 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCN35 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINN36 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCN36 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINN37 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCN37 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINN38 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCN38 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINN39 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCN39 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINN40 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCN40 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINN41 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCN41 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINN42 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCN42 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINN43 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCN43 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINN44 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCN44 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINN45 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCN45 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINN46 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCN46 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINN47 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCN47 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINN48 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCN48 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINN49 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCN49 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V
XMINN50 drainn inn vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; cell input, 0.5 mA idle
XMCN50 outn cascode drainn vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cell cascode, 6 mA peak at 0.6 V

* cascode gate
XRCAS vdd cascode vss rppd w=4u l=2u ; damps the gate decoupling
XCCAS1 cascode vss cap_cmim w=60u l=60u ; 5.4 pF cell, second harmonic return
XCCAS2 cascode vss cap_cmim w=60u l=60u ; 5.4 pF cell, second harmonic return
XCCAS3 cascode vss cap_cmim w=60u l=60u ; 5.4 pF cell, second harmonic return
XCCAS4 cascode vss cap_cmim w=60u l=60u ; 5.4 pF cell, second harmonic return

* bias diode, 4 cells against 100
XMDIODE1 diodemid vg vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; input cell, 1/25 of the core
XMDCAS1 vg cascode diodemid vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cascode cell, copies the input drain voltage
XMDIODE2 diodemid vg vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; input cell, 1/25 of the core
XMDCAS2 vg cascode diodemid vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cascode cell, copies the input drain voltage
XMDIODE3 diodemid vg vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; input cell, 1/25 of the core
XMDCAS3 vg cascode diodemid vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cascode cell, copies the input drain voltage
XMDIODE4 diodemid vg vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; input cell, 1/25 of the core
XMDCAS4 vg cascode diodemid vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cascode cell, copies the input drain voltage

* gate bias decoupling
XCVG1 vg vss cap_cmim w=60u l=60u ; 5.4 pF cell, settles within a few cycles
XCVG2 vg vss cap_cmim w=60u l=60u ; 5.4 pF cell, settles within a few cycles
XCVG3 vg vss cap_cmim w=60u l=60u ; 5.4 pF cell, settles within a few cycles
XCVG4 vg vss cap_cmim w=60u l=60u ; 5.4 pF cell, settles within a few cycles

* DAC reference, 100 uA
XMREF ib ib vdd vdd sg13_hv_pmos w=120u l=1.5u ng=20 ; 10 units, Vov 0.3 V

* fixed branch, 1.16 mA
* The branch is 116 units, not 120, because the diode's drain sits below the input drains
* at low codes and the core then runs about 4% above its ratio.
XMFIX fixed ib vdd vdd sg13_hv_pmos w=1392u l=1.5u ng=232 ; 116 units
XSFIX vg vss fixed vdd sg13_hv_pmos w=464u l=0.45u ng=58 ; always on, keeps the fixed drain off vg

* binary branches, 10 uA a unit
* Every branch gate stays on ib and its bit steers the drain current to vg or to the dump.
* Switching the gates would move up to 16 pF of gate charge onto ib, which its 100 uA
* diode takes about 60 ns to recover.
XMB0 branch0 ib vdd vdd sg13_hv_pmos w=12u l=1.5u ng=2 ; one unit, sigma near 0.4 percent
XMB1 branch1 ib vdd vdd sg13_hv_pmos w=24u l=1.5u ng=4 ; 2 units
XMB2 branch2 ib vdd vdd sg13_hv_pmos w=48u l=1.5u ng=8 ; 4 units
XMB3 branch3 ib vdd vdd sg13_hv_pmos w=96u l=1.5u ng=16 ; 8 units
XMB4 branch4 ib vdd vdd sg13_hv_pmos w=192u l=1.5u ng=32 ; 16 units
XMB5 branch5 ib vdd vdd sg13_hv_pmos w=384u l=1.5u ng=64 ; 32 units
XMB6 branch6 ib vdd vdd sg13_hv_pmos w=768u l=1.5u ng=128 ; 64 units
XMB7 branch7 ib vdd vdd sg13_hv_pmos w=1536u l=1.5u ng=256 ; 128 units

* steering switches
* The switches have their gates at 0 V and their bulk at VDD. The body effect lifts their
* threshold above vg, so they stay saturated and hold every branch drain near 1.13 V
* whichever way the current goes. The mirror drains then barely move on a code step.
XSV0 vg steer0 branch0 vdd sg13_hv_pmos w=4u l=0.45u ng=1 ; scaled with the branch
XSD0 dump spill0 branch0 vdd sg13_hv_pmos w=4u l=0.45u ng=1 ; equal to its vg switch
XSV1 vg steer1 branch1 vdd sg13_hv_pmos w=8u l=0.45u ng=1 ; scaled with the branch
XSD1 dump spill1 branch1 vdd sg13_hv_pmos w=8u l=0.45u ng=1 ; equal to its vg switch
XSV2 vg steer2 branch2 vdd sg13_hv_pmos w=16u l=0.45u ng=2 ; scaled with the branch
XSD2 dump spill2 branch2 vdd sg13_hv_pmos w=16u l=0.45u ng=2 ; equal to its vg switch
XSV3 vg steer3 branch3 vdd sg13_hv_pmos w=32u l=0.45u ng=4 ; scaled with the branch
XSD3 dump spill3 branch3 vdd sg13_hv_pmos w=32u l=0.45u ng=4 ; equal to its vg switch
XSV4 vg steer4 branch4 vdd sg13_hv_pmos w=64u l=0.45u ng=8 ; scaled with the branch
XSD4 dump spill4 branch4 vdd sg13_hv_pmos w=64u l=0.45u ng=8 ; equal to its vg switch
XSV5 vg steer5 branch5 vdd sg13_hv_pmos w=128u l=0.45u ng=16 ; scaled with the branch
XSD5 dump spill5 branch5 vdd sg13_hv_pmos w=128u l=0.45u ng=16 ; equal to its vg switch
XSV6 vg steer6 branch6 vdd sg13_hv_pmos w=256u l=0.45u ng=32 ; scaled with the branch
XSD6 dump spill6 branch6 vdd sg13_hv_pmos w=256u l=0.45u ng=32 ; equal to its vg switch
XSV7 vg steer7 branch7 vdd sg13_hv_pmos w=512u l=0.45u ng=64 ; 2.5 uA/um in every bit, equal drain voltages
XSD7 dump spill7 branch7 vdd sg13_hv_pmos w=512u l=0.45u ng=64 ; equal to its vg switch

* switch drivers on VDD
* Each switch gate falls fast and rises slowly, and the steer inverter switches at a lower
* input level than the spill path, so the new switch closes before the old one opens.
* With a gap between them the branch drain jumps toward VDD and kicks ib.
XSTN0 steer0 th0 vss vss sg13_hv_nmos w=1u l=0.45u ; fast fall turns the vg switch on
XSTP0 steer0 th0 vdd vdd sg13_hv_pmos w=1u l=0.45u ; slow rise turns it off late
XSBN0 spillb0 th0 vss vss sg13_hv_nmos w=1u l=0.45u ; high threshold, acts first on a falling bit
XSBP0 spillb0 th0 vdd vdd sg13_hv_pmos w=2u l=0.45u ; high threshold, acts first on a falling bit
XSPN0 spill0 spillb0 vss vss sg13_hv_nmos w=1u l=0.45u ; fast fall turns the dump switch on
XSPP0 spill0 spillb0 vdd vdd sg13_hv_pmos w=1u l=0.45u ; slow rise turns it off late
XSTN1 steer1 th1 vss vss sg13_hv_nmos w=1u l=0.45u ; fast fall turns the vg switch on
XSTP1 steer1 th1 vdd vdd sg13_hv_pmos w=1u l=0.45u ; slow rise turns it off late
XSBN1 spillb1 th1 vss vss sg13_hv_nmos w=1u l=0.45u ; high threshold, acts first on a falling bit
XSBP1 spillb1 th1 vdd vdd sg13_hv_pmos w=2u l=0.45u ; high threshold, acts first on a falling bit
XSPN1 spill1 spillb1 vss vss sg13_hv_nmos w=1u l=0.45u ; fast fall turns the dump switch on
XSPP1 spill1 spillb1 vdd vdd sg13_hv_pmos w=1u l=0.45u ; slow rise turns it off late
XSTN2 steer2 th2 vss vss sg13_hv_nmos w=1u l=0.45u ; fast fall turns the vg switch on
XSTP2 steer2 th2 vdd vdd sg13_hv_pmos w=1u l=0.45u ; slow rise turns it off late
XSBN2 spillb2 th2 vss vss sg13_hv_nmos w=1u l=0.45u ; high threshold, acts first on a falling bit
XSBP2 spillb2 th2 vdd vdd sg13_hv_pmos w=2u l=0.45u ; high threshold, acts first on a falling bit
XSPN2 spill2 spillb2 vss vss sg13_hv_nmos w=1u l=0.45u ; fast fall turns the dump switch on
XSPP2 spill2 spillb2 vdd vdd sg13_hv_pmos w=1u l=0.45u ; slow rise turns it off late
XSTN3 steer3 th3 vss vss sg13_hv_nmos w=2u l=0.45u ; fast fall turns the vg switch on
XSTP3 steer3 th3 vdd vdd sg13_hv_pmos w=1u l=0.45u ; slow rise turns it off late
XSBN3 spillb3 th3 vss vss sg13_hv_nmos w=1u l=0.45u ; high threshold, acts first on a falling bit
XSBP3 spillb3 th3 vdd vdd sg13_hv_pmos w=2u l=0.45u ; high threshold, acts first on a falling bit
XSPN3 spill3 spillb3 vss vss sg13_hv_nmos w=2u l=0.45u ; fast fall turns the dump switch on
XSPP3 spill3 spillb3 vdd vdd sg13_hv_pmos w=1u l=0.45u ; slow rise turns it off late
XSTN4 steer4 th4 vss vss sg13_hv_nmos w=4u l=0.45u ; fast fall turns the vg switch on
XSTP4 steer4 th4 vdd vdd sg13_hv_pmos w=1u l=0.45u ; slow rise turns it off late
XSBN4 spillb4 th4 vss vss sg13_hv_nmos w=1u l=0.45u ; high threshold, acts first on a falling bit
XSBP4 spillb4 th4 vdd vdd sg13_hv_pmos w=2u l=0.45u ; high threshold, acts first on a falling bit
XSPN4 spill4 spillb4 vss vss sg13_hv_nmos w=4u l=0.45u ; fast fall turns the dump switch on
XSPP4 spill4 spillb4 vdd vdd sg13_hv_pmos w=1u l=0.45u ; slow rise turns it off late
XSTN5 steer5 th5 vss vss sg13_hv_nmos w=8u l=0.45u ; fast fall turns the vg switch on
XSTP5 steer5 th5 vdd vdd sg13_hv_pmos w=2u l=0.45u ; slow rise turns it off late
XSBN5 spillb5 th5 vss vss sg13_hv_nmos w=1u l=0.45u ; high threshold, acts first on a falling bit
XSBP5 spillb5 th5 vdd vdd sg13_hv_pmos w=4u l=0.45u ; high threshold, acts first on a falling bit
XSPN5 spill5 spillb5 vss vss sg13_hv_nmos w=8u l=0.45u ; fast fall turns the dump switch on
XSPP5 spill5 spillb5 vdd vdd sg13_hv_pmos w=2u l=0.45u ; slow rise turns it off late
XSTN6 steer6 th6 vss vss sg13_hv_nmos w=16u l=0.45u ; fast fall turns the vg switch on
XSTP6 steer6 th6 vdd vdd sg13_hv_pmos w=4u l=0.45u ; slow rise turns it off late
XSBN6 spillb6 th6 vss vss sg13_hv_nmos w=2u l=0.45u ; high threshold, acts first on a falling bit
XSBP6 spillb6 th6 vdd vdd sg13_hv_pmos w=8u l=0.45u ; high threshold, acts first on a falling bit
XSPN6 spill6 spillb6 vss vss sg13_hv_nmos w=16u l=0.45u ; fast fall turns the dump switch on
XSPP6 spill6 spillb6 vdd vdd sg13_hv_pmos w=4u l=0.45u ; slow rise turns it off late
XSTN7 steer7 th7 vss vss sg13_hv_nmos w=32u l=0.45u ; fast fall turns the vg switch on
XSTP7 steer7 th7 vdd vdd sg13_hv_pmos w=8u l=0.45u ; slow rise turns it off late
XSBN7 spillb7 th7 vss vss sg13_hv_nmos w=4u l=0.45u ; high threshold, acts first on a falling bit
XSBP7 spillb7 th7 vdd vdd sg13_hv_pmos w=16u l=0.45u ; high threshold, acts first on a falling bit
XSPN7 spill7 spillb7 vss vss sg13_hv_nmos w=32u l=0.45u ; fast fall turns the dump switch on
XSPP7 spill7 spillb7 vdd vdd sg13_hv_pmos w=8u l=0.45u ; slow rise turns it off late

* dump diode, copy of the bias diode
* It takes the unused branch current, 1.77 mA at code 78 and 2.55 mA at code 0, and
* tracks vg over corners.
XMDUMP1 dumpmid dump vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; input cell, as in the bias diode
XMDUMPC1 dump cascode dumpmid vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cascode cell, as in the bias diode
XMDUMP2 dumpmid dump vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; input cell, as in the bias diode
XMDUMPC2 dump cascode dumpmid vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cascode cell, as in the bias diode
XMDUMP3 dumpmid dump vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; input cell, as in the bias diode
XMDUMPC3 dump cascode dumpmid vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cascode cell, as in the bias diode
XMDUMP4 dumpmid dump vss vss sg13_hv_nmos w=96u l=0.45u ng=8 ; input cell, as in the bias diode
XMDUMPC4 dump cascode dumpmid vss sg13_hv_nmos w=144u l=0.45u ng=12 ; cascode cell, as in the bias diode

* wire loads
Cwoutp outp vss 150f ; wire load estimate
Cwoutn outn vss 150f ; wire load estimate
Cwinp inp vss 100f ; wire load estimate
Cwinn inn vss 100f ; wire load estimate

.ends pa_core
