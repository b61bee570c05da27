.subckt edge_combiner rise0 rise1 rise2 rise3 fall0 fall1 fall2 fall3 out outb vdd vss

* Set and clear each pass one gate and one driver device, so both output edges see two stages.
* The keeper only holds the state between pulses.

* set pulse 0
* long channel sets the pulse width
Nrisedelay0an risedelay0a rise0 vss vss nmos_rvt nfin=1 l=47.5n
* long channel sets the pulse width
Nrisedelay0ap risedelay0a rise0 vdd vdd pmos_rvt nfin=1 l=47.5n
* long channel sets the pulse width
Nrisedelay0bn risedelay0b risedelay0a vss vss nmos_rvt nfin=1 l=47.5n
* long channel sets the pulse width
Nrisedelay0bp risedelay0b risedelay0a vdd vdd pmos_rvt nfin=1 l=47.5n
* long channel sets the pulse width
Nrisedelay0cn risedelay0c risedelay0b vss vss nmos_rvt nfin=1 l=47.5n
* long channel sets the pulse width
Nrisedelay0cp risedelay0c risedelay0b vdd vdd pmos_rvt nfin=1 l=47.5n
* nand stack, drives one driver gate
Nsetna0 set0 rise0 setstack0 vss nmos_rvt nfin=2
* nand stack, drives one driver gate
Nsetnb0 setstack0 risedelay0c vss vss nmos_rvt nfin=2
* nand pull-up
Nsetpa0 set0 rise0 vdd vdd pmos_rvt nfin=1
* nand pull-up
Nsetpb0 set0 risedelay0c vdd vdd pmos_rvt nfin=1
* output pull-up, balanced against clear
Nsetdrive0 out set0 vdd vdd pmos_rvt nfin=4

* set pulse 1
* long channel sets the pulse width
Nrisedelay1an risedelay1a rise1 vss vss nmos_rvt nfin=1 l=47.5n
* long channel sets the pulse width
Nrisedelay1ap risedelay1a rise1 vdd vdd pmos_rvt nfin=1 l=47.5n
* long channel sets the pulse width
Nrisedelay1bn risedelay1b risedelay1a vss vss nmos_rvt nfin=1 l=47.5n
* long channel sets the pulse width
Nrisedelay1bp risedelay1b risedelay1a vdd vdd pmos_rvt nfin=1 l=47.5n
* long channel sets the pulse width
Nrisedelay1cn risedelay1c risedelay1b vss vss nmos_rvt nfin=1 l=47.5n
* long channel sets the pulse width
Nrisedelay1cp risedelay1c risedelay1b vdd vdd pmos_rvt nfin=1 l=47.5n
* nand stack, drives one driver gate
Nsetna1 set1 rise1 setstack1 vss nmos_rvt nfin=2
* nand stack, drives one driver gate
Nsetnb1 setstack1 risedelay1c vss vss nmos_rvt nfin=2
* nand pull-up
Nsetpa1 set1 rise1 vdd vdd pmos_rvt nfin=1
* nand pull-up
Nsetpb1 set1 risedelay1c vdd vdd pmos_rvt nfin=1
* output pull-up, balanced against clear
Nsetdrive1 out set1 vdd vdd pmos_rvt nfin=4

* set pulse 2
* long channel sets the pulse width
Nrisedelay2an risedelay2a rise2 vss vss nmos_rvt nfin=1 l=47.5n
* long channel sets the pulse width
Nrisedelay2ap risedelay2a rise2 vdd vdd pmos_rvt nfin=1 l=47.5n
* long channel sets the pulse width
Nrisedelay2bn risedelay2b risedelay2a vss vss nmos_rvt nfin=1 l=47.5n
* long channel sets the pulse width
Nrisedelay2bp risedelay2b risedelay2a vdd vdd pmos_rvt nfin=1 l=47.5n
* long channel sets the pulse width
Nrisedelay2cn risedelay2c risedelay2b vss vss nmos_rvt nfin=1 l=47.5n
* long channel sets the pulse width
Nrisedelay2cp risedelay2c risedelay2b vdd vdd pmos_rvt nfin=1 l=47.5n
* nand stack, drives one driver gate
Nsetna2 set2 rise2 setstack2 vss nmos_rvt nfin=2
* nand stack, drives one driver gate
Nsetnb2 setstack2 risedelay2c vss vss nmos_rvt nfin=2
* nand pull-up
Nsetpa2 set2 rise2 vdd vdd pmos_rvt nfin=1
* nand pull-up
Nsetpb2 set2 risedelay2c vdd vdd pmos_rvt nfin=1
* output pull-up, balanced against clear
Nsetdrive2 out set2 vdd vdd pmos_rvt nfin=4

* set pulse 3
* long channel sets the pulse width
Nrisedelay3an risedelay3a rise3 vss vss nmos_rvt nfin=1 l=47.5n
* long channel sets the pulse width
Nrisedelay3ap risedelay3a rise3 vdd vdd pmos_rvt nfin=1 l=47.5n
* long channel sets the pulse width
Nrisedelay3bn risedelay3b risedelay3a vss vss nmos_rvt nfin=1 l=47.5n
* long channel sets the pulse width
Nrisedelay3bp risedelay3b risedelay3a vdd vdd pmos_rvt nfin=1 l=47.5n
* long channel sets the pulse width
Nrisedelay3cn risedelay3c risedelay3b vss vss nmos_rvt nfin=1 l=47.5n
* long channel sets the pulse width
Nrisedelay3cp risedelay3c risedelay3b vdd vdd pmos_rvt nfin=1 l=47.5n
* nand stack, drives one driver gate
Nsetna3 set3 rise3 setstack3 vss nmos_rvt nfin=2
* nand stack, drives one driver gate
Nsetnb3 setstack3 risedelay3c vss vss nmos_rvt nfin=2
* nand pull-up
Nsetpa3 set3 rise3 vdd vdd pmos_rvt nfin=1
* nand pull-up
Nsetpb3 set3 risedelay3c vdd vdd pmos_rvt nfin=1
* output pull-up, balanced against clear
Nsetdrive3 out set3 vdd vdd pmos_rvt nfin=4

* clear pulse 0
* long channel sets the pulse width
Nfalldelay0an falldelay0a fall0 vss vss nmos_rvt nfin=1 l=47.5n
* long channel sets the pulse width
Nfalldelay0ap falldelay0a fall0 vdd vdd pmos_rvt nfin=1 l=47.5n
* long channel sets the pulse width
Nfalldelay0bn falldelay0b falldelay0a vss vss nmos_rvt nfin=1 l=47.5n
* long channel sets the pulse width
Nfalldelay0bp falldelay0b falldelay0a vdd vdd pmos_rvt nfin=1 l=47.5n
* long channel sets the pulse width
Nfalldelay0cn falldelay0c falldelay0b vss vss nmos_rvt nfin=1 l=47.5n
* long channel sets the pulse width
Nfalldelay0cp falldelay0c falldelay0b vdd vdd pmos_rvt nfin=1 l=47.5n
* nor stack, drives one driver gate
Nclearpa0 clearstack0 fall0 vdd vdd pmos_rvt nfin=2
* nor stack, drives one driver gate
Nclearpb0 clear0 falldelay0c clearstack0 vdd pmos_rvt nfin=2
* nor pull-down
Nclearna0 clear0 fall0 vss vss nmos_rvt nfin=1
* nor pull-down
Nclearnb0 clear0 falldelay0c vss vss nmos_rvt nfin=1
* output pull-down, balanced against set
Ncleardrive0 out clear0 vss vss nmos_rvt nfin=6

* clear pulse 1
* long channel sets the pulse width
Nfalldelay1an falldelay1a fall1 vss vss nmos_rvt nfin=1 l=47.5n
* long channel sets the pulse width
Nfalldelay1ap falldelay1a fall1 vdd vdd pmos_rvt nfin=1 l=47.5n
* long channel sets the pulse width
Nfalldelay1bn falldelay1b falldelay1a vss vss nmos_rvt nfin=1 l=47.5n
* long channel sets the pulse width
Nfalldelay1bp falldelay1b falldelay1a vdd vdd pmos_rvt nfin=1 l=47.5n
* long channel sets the pulse width
Nfalldelay1cn falldelay1c falldelay1b vss vss nmos_rvt nfin=1 l=47.5n
* long channel sets the pulse width
Nfalldelay1cp falldelay1c falldelay1b vdd vdd pmos_rvt nfin=1 l=47.5n
* nor stack, drives one driver gate
Nclearpa1 clearstack1 fall1 vdd vdd pmos_rvt nfin=2
* nor stack, drives one driver gate
Nclearpb1 clear1 falldelay1c clearstack1 vdd pmos_rvt nfin=2
* nor pull-down
Nclearna1 clear1 fall1 vss vss nmos_rvt nfin=1
* nor pull-down
Nclearnb1 clear1 falldelay1c vss vss nmos_rvt nfin=1
* output pull-down, balanced against set
Ncleardrive1 out clear1 vss vss nmos_rvt nfin=6

* clear pulse 2
* long channel sets the pulse width
Nfalldelay2an falldelay2a fall2 vss vss nmos_rvt nfin=1 l=47.5n
* long channel sets the pulse width
Nfalldelay2ap falldelay2a fall2 vdd vdd pmos_rvt nfin=1 l=47.5n
* long channel sets the pulse width
Nfalldelay2bn falldelay2b falldelay2a vss vss nmos_rvt nfin=1 l=47.5n
* long channel sets the pulse width
Nfalldelay2bp falldelay2b falldelay2a vdd vdd pmos_rvt nfin=1 l=47.5n
* long channel sets the pulse width
Nfalldelay2cn falldelay2c falldelay2b vss vss nmos_rvt nfin=1 l=47.5n
* long channel sets the pulse width
Nfalldelay2cp falldelay2c falldelay2b vdd vdd pmos_rvt nfin=1 l=47.5n
* nor stack, drives one driver gate
Nclearpa2 clearstack2 fall2 vdd vdd pmos_rvt nfin=2
* nor stack, drives one driver gate
Nclearpb2 clear2 falldelay2c clearstack2 vdd pmos_rvt nfin=2
* nor pull-down
Nclearna2 clear2 fall2 vss vss nmos_rvt nfin=1
* nor pull-down
Nclearnb2 clear2 falldelay2c vss vss nmos_rvt nfin=1
* output pull-down, balanced against set
Ncleardrive2 out clear2 vss vss nmos_rvt nfin=6

* clear pulse 3
* long channel sets the pulse width
Nfalldelay3an falldelay3a fall3 vss vss nmos_rvt nfin=1 l=47.5n
* long channel sets the pulse width
Nfalldelay3ap falldelay3a fall3 vdd vdd pmos_rvt nfin=1 l=47.5n
* long channel sets the pulse width
Nfalldelay3bn falldelay3b falldelay3a vss vss nmos_rvt nfin=1 l=47.5n
* long channel sets the pulse width
Nfalldelay3bp falldelay3b falldelay3a vdd vdd pmos_rvt nfin=1 l=47.5n
* long channel sets the pulse width
Nfalldelay3cn falldelay3c falldelay3b vss vss nmos_rvt nfin=1 l=47.5n
* long channel sets the pulse width
Nfalldelay3cp falldelay3c falldelay3b vdd vdd pmos_rvt nfin=1 l=47.5n
* nor stack, drives one driver gate
Nclearpa3 clearstack3 fall3 vdd vdd pmos_rvt nfin=2
* nor stack, drives one driver gate
Nclearpb3 clear3 falldelay3c clearstack3 vdd pmos_rvt nfin=2
* nor pull-down
Nclearna3 clear3 fall3 vss vss nmos_rvt nfin=1
* nor pull-down
Nclearnb3 clear3 falldelay3c vss vss nmos_rvt nfin=1
* output pull-down, balanced against set
Ncleardrive3 out clear3 vss vss nmos_rvt nfin=6

* keeper
* minimum, feeds the keeper
Noutbn outb out vss vss nmos_rvt nfin=1
* minimum, feeds the keeper
Noutbp outb out vdd vdd pmos_rvt nfin=1
* weak, long channel so drivers win
Nkeepn out outb vss vss nmos_rvt nfin=1 l=40n
* weak, long channel so drivers win
Nkeepp out outb vdd vdd pmos_rvt nfin=1 l=40n

* wire loads
Cout out vss {cwire}
Coutb outb vss {cwire}
Crisedelay0a risedelay0a vss {cwire}
Crisedelay0b risedelay0b vss {cwire}
Crisedelay0c risedelay0c vss {cwire}
Cset0 set0 vss {cwire}
Csetstack0 setstack0 vss {cwire}
Cfalldelay0a falldelay0a vss {cwire}
Cfalldelay0b falldelay0b vss {cwire}
Cfalldelay0c falldelay0c vss {cwire}
Cclear0 clear0 vss {cwire}
Cclearstack0 clearstack0 vss {cwire}
Crisedelay1a risedelay1a vss {cwire}
Crisedelay1b risedelay1b vss {cwire}
Crisedelay1c risedelay1c vss {cwire}
Cset1 set1 vss {cwire}
Csetstack1 setstack1 vss {cwire}
Cfalldelay1a falldelay1a vss {cwire}
Cfalldelay1b falldelay1b vss {cwire}
Cfalldelay1c falldelay1c vss {cwire}
Cclear1 clear1 vss {cwire}
Cclearstack1 clearstack1 vss {cwire}
Crisedelay2a risedelay2a vss {cwire}
Crisedelay2b risedelay2b vss {cwire}
Crisedelay2c risedelay2c vss {cwire}
Cset2 set2 vss {cwire}
Csetstack2 setstack2 vss {cwire}
Cfalldelay2a falldelay2a vss {cwire}
Cfalldelay2b falldelay2b vss {cwire}
Cfalldelay2c falldelay2c vss {cwire}
Cclear2 clear2 vss {cwire}
Cclearstack2 clearstack2 vss {cwire}
Crisedelay3a risedelay3a vss {cwire}
Crisedelay3b risedelay3b vss {cwire}
Crisedelay3c risedelay3c vss {cwire}
Cset3 set3 vss {cwire}
Csetstack3 setstack3 vss {cwire}
Cfalldelay3a falldelay3a vss {cwire}
Cfalldelay3b falldelay3b vss {cwire}
Cfalldelay3c falldelay3c vss {cwire}
Cclear3 clear3 vss {cwire}
Cclearstack3 clearstack3 vss {cwire}
.ends
