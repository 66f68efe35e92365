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
XMFIX vg ib vdd vdd sg13_hv_pmos w=1392u l=1.5u ng=232 ; 116 units

* binary branches, 10 uA a unit
XMB0 vg gate0 vdd vdd sg13_hv_pmos w=12u l=1.5u ng=2 ; one unit, sigma near 0.4 percent
XMB1 vg gate1 vdd vdd sg13_hv_pmos w=24u l=1.5u ng=4 ; 2 units
XMB2 vg gate2 vdd vdd sg13_hv_pmos w=48u l=1.5u ng=8 ; 4 units
XMB3 vg gate3 vdd vdd sg13_hv_pmos w=96u l=1.5u ng=16 ; 8 units
XMB4 vg gate4 vdd vdd sg13_hv_pmos w=192u l=1.5u ng=32 ; 16 units
XMB5 vg gate5 vdd vdd sg13_hv_pmos w=384u l=1.5u ng=64 ; 32 units
XMB6 vg gate6 vdd vdd sg13_hv_pmos w=768u l=1.5u ng=128 ; 64 units
XMB7 vg gate7 vdd vdd sg13_hv_pmos w=1536u l=1.5u ng=256 ; 128 units

* branch gate switches
* A bit switches its mirror gate, not its drain, so no switch drop reaches the mirror.
XSN0 ib th0 gate0 vss sg13_hv_nmos w=2u l=0.45u ; gate pass, no DC current
XSP0 gate0 th0 vdd vdd sg13_hv_pmos w=2u l=0.45u ; gate pull-up when off
XSN1 ib th1 gate1 vss sg13_hv_nmos w=2u l=0.45u ; gate pass, no DC current
XSP1 gate1 th1 vdd vdd sg13_hv_pmos w=2u l=0.45u ; gate pull-up when off
XSN2 ib th2 gate2 vss sg13_hv_nmos w=2u l=0.45u ; gate pass, no DC current
XSP2 gate2 th2 vdd vdd sg13_hv_pmos w=2u l=0.45u ; gate pull-up when off
XSN3 ib th3 gate3 vss sg13_hv_nmos w=2u l=0.45u ; gate pass, no DC current
XSP3 gate3 th3 vdd vdd sg13_hv_pmos w=2u l=0.45u ; gate pull-up when off
XSN4 ib th4 gate4 vss sg13_hv_nmos w=2u l=0.45u ; gate pass, no DC current
XSP4 gate4 th4 vdd vdd sg13_hv_pmos w=2u l=0.45u ; gate pull-up when off
XSN5 ib th5 gate5 vss sg13_hv_nmos w=4u l=0.45u ; wider for the larger gate load
XSP5 gate5 th5 vdd vdd sg13_hv_pmos w=2u l=0.45u ; gate pull-up when off
XSN6 ib th6 gate6 vss sg13_hv_nmos w=4u l=0.45u ; wider for the larger gate load
XSP6 gate6 th6 vdd vdd sg13_hv_pmos w=2u l=0.45u ; gate pull-up when off
XSN7 ib th7 gate7 vss sg13_hv_nmos w=8u l=0.45u ; wider for the larger gate load
XSP7 gate7 th7 vdd vdd sg13_hv_pmos w=2u l=0.45u ; gate pull-up when off

* wire loads
Cwoutp outp vss 150f ; wire load estimate
Cwoutn outn vss 150f ; wire load estimate
Cwinp inp vss 100f ; wire load estimate
Cwinn inn vss 100f ; wire load estimate

.ends pa_core
