* StrongARM comparator with SR output latch, sized by default for the main comparator
.subckt fs_strongarm INP INN CLK OUTP OUTN VDD VSS
+ w_in=100u l_in=0.25u ng_in=50 w_tail=2u l_tail=0.5u w_cap=6u
+ w_latn=3u l_latn=0.4u w_latp=3u l_latp=0.4u

* clock buffer
xbuf1p ckb CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1     $ small load on the CLK pin
xbuf1n ckb CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xbuf2p cki ckb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2     $ drives the tail and four reset gates
xbuf2n cki ckb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* tail and input pair
* The tail is long so that it limits the current at high common mode, where a
* short tail would push the pair out of weak inversion and raise the noise.
xtail tail cki VSS VSS sg13_lv_nmos w={w_tail} l={l_tail} ng=1
xinp xp INP tail VSS sg13_lv_nmos w={w_in} l={l_in} ng={ng_in}   $ area sets offset, W/L keeps 0.55 V common mode fast at ss
xinn xn INN tail VSS sg13_lv_nmos w={w_in} l={l_in} ng={ng_in}

* integration capacitors
* Extra capacitance on the pair drains lengthens the integration phase, which is
* what sets the input-referred noise.
xcapp xp VSS cap_cmim w={w_cap} l={w_cap}
xcapn xn VSS cap_cmim w={w_cap} l={w_cap}

* regenerative latch
xlatnp p q xp VSS sg13_lv_nmos w={w_latn} l={l_latn} ng=1   $ 0.4u long to cut the latch share of the offset
xlatnn q p xn VSS sg13_lv_nmos w={w_latn} l={l_latn} ng=1
xlatpp p q VDD VDD sg13_lv_pmos w={w_latp} l={l_latp} ng=1
xlatpn q p VDD VDD sg13_lv_pmos w={w_latp} l={l_latp} ng=1

* reset
xrstp p cki VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1    $ small, so the clock edge kicks p and q little
xrstq q cki VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xrstxp xp cki VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1   $ recharges the integration capacitor well within the reset phase
xrstxn xn cki VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* output buffers, minimum size to keep p and q light
* The SR latch loads p and q through inverters because a NAND input on p and q
* loads them unequally with the held state and gave a state-dependent offset.
xbufpp pb p VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xbufpn pb p VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xbufqp qb q VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xbufqn qb q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* SR latch, NOR pair, sized for a few fF of logic load
xsr1p sr1 OUTP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xsr2p OUTN pb sr1 VDD sg13_lv_pmos w=1u l=0.13u ng=1
xsr1n OUTN pb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xsr2n OUTN OUTP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xsr3p sr2 OUTN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xsr4p OUTP qb sr2 VDD sg13_lv_pmos w=1u l=0.13u ng=1
xsr3n OUTP qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xsr4n OUTP OUTN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends fs_strongarm
