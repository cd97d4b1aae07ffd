* ROM cells read word by word from one sequencer: read errors and word line to sense output time

* SUPPLY
VDD vdd 0 {vdd}

* CLOCK
* 100 MHz, first rising edge at 10 ns
VCLK clock 0 pulse(0 1 10n 100p 100p 4.9n 10n)
ACLOCK [clock] [clk] clock_in
ACLOCK_N clk clk_n inverter

.model clock_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=50p fall_delay=50p)
.model inverter d_inverter(rise_delay=50p fall_delay=50p)
.model gate d_and(rise_delay=50p fall_delay=50p)
* d_dff adds rise_delay and fall_delay, 1 ns unless set, to clk_delay
.model flop_low d_dff(clk_delay=50p rise_delay=50p fall_delay=50p ic=0)
.model flop_high d_dff(clk_delay=50p rise_delay=50p fall_delay=50p ic=1)
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* PHASE RING
* One hot, a phase a clock period: precharge, select, latch, release. PRE_N is the precharge
* flop's inverted output and LATCH the latch flop's, so neither has a gate to glitch through.
APHASE0 phase3 clk NULL NULL phase0 phase0_n flop_high
APHASE1 phase0 clk NULL NULL phase1 NULL flop_low
APHASE2 phase1 clk NULL NULL phase2 NULL flop_low
APHASE3 phase2 clk NULL NULL phase3 NULL flop_low

* WORD RING
* Advanced on the falling clock edge inside precharge, half a period from any phase edge, while
* every word select is held low by phase0_n.
AADVANCE phase0 clk_n NULL NULL advance NULL flop_low
AWORD0 word3 advance NULL NULL word0 NULL flop_high
AWORD1 word0 advance NULL NULL word1 NULL flop_low
AWORD2 word1 advance NULL NULL word2 NULL flop_low
AWORD3 word2 advance NULL NULL word3 NULL flop_low

* WORD SELECTS
ASELECT0 [word0 phase0_n] select0 gate
ASELECT1 [word1 phase0_n] select1 gate
ASELECT2 [word2 phase0_n] select2 gate
ASELECT3 [word3 phase0_n] select3 gate

* ROM INPUTS
* The word line stays up through release and falls as the next precharge starts; the latch
* closed a period before, so that overlap costs only current.
ADRIVE [phase0_n phase2 select0 select1 select2 select3] [pre_n latch wsel0 wsel1 wsel2 wsel3] drive

* CELLS
XROM wsel0 wsel1 wsel2 wsel3 pre_n latch q_rom_0 q_rom_1 q_rom_2 q_rom_3 q_rom_4 q_rom_5 q_rom_6 q_rom_7 vdd 0 rom
XZEROS wsel0 wsel1 wsel2 wsel3 pre_n latch q_rom_zeros_0 q_rom_zeros_1 q_rom_zeros_2 q_rom_zeros_3 q_rom_zeros_4 q_rom_zeros_5 q_rom_zeros_6 q_rom_zeros_7 vdd 0 rom_zeros
XONES wsel0 wsel1 wsel2 wsel3 pre_n latch q_rom_ones_0 q_rom_ones_1 q_rom_ones_2 q_rom_ones_3 q_rom_ones_4 q_rom_ones_5 q_rom_ones_6 q_rom_ones_7 vdd 0 rom_ones
XCHECKER wsel0 wsel1 wsel2 wsel3 pre_n latch q_rom_checker_0 q_rom_checker_1 q_rom_checker_2 q_rom_checker_3 q_rom_checker_4 q_rom_checker_5 q_rom_checker_6 q_rom_checker_7 vdd 0 rom_checker
XINVERSE wsel0 wsel1 wsel2 wsel3 pre_n latch q_rom_checker_inverse_0 q_rom_checker_inverse_1 q_rom_checker_inverse_2 q_rom_checker_inverse_3 q_rom_checker_inverse_4 q_rom_checker_inverse_5 q_rom_checker_inverse_6 q_rom_checker_inverse_7 vdd 0 rom_checker_inverse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Four words of four phases from 0 ns, then one more precharge so that the last word too is
* seen held through one. Between edges nothing moves, so the step is held to 197 ps only; on
* the extracted cells read_ns at tt moved 0.1 ps against 97 ps and the run took 36 s in place
* of 49 s. A step that divides the clock's edge times or the sequencer's delays (3, 5 and 10 ps
* did) can land a hair short of a breakpoint, where XSPICE forces a step of about 1e-23 s and
* ngspice stops with "timestep too small".
tran 197p 170n 0 197p

* COLUMNS BY CELL
set columns = ( vdd pre_n latch wsel0 wsel1 wsel2 wsel3 )
foreach word 0 1 2 3
  let wl_rom_$word = v(xrom.wl$word)
  let wl_rom_zeros_$word = v(xzeros.wl$word)
  let wl_rom_ones_$word = v(xones.wl$word)
  let wl_rom_checker_$word = v(xchecker.wl$word)
  let wl_rom_checker_inverse_$word = v(xinverse.wl$word)
  set columns = ( $columns wl_rom_$word wl_rom_zeros_$word wl_rom_ones_$word wl_rom_checker_$word wl_rom_checker_inverse_$word )
end
foreach bit 0 1 2 3 4 5 6 7
  let so_rom_$bit = v(xrom.so$bit)
  let so_rom_zeros_$bit = v(xzeros.so$bit)
  let so_rom_ones_$bit = v(xones.so$bit)
  let so_rom_checker_$bit = v(xchecker.so$bit)
  let so_rom_checker_inverse_$bit = v(xinverse.so$bit)
  let bl_rom_$bit = v(xrom.bl$bit)
  let bl_rom_zeros_$bit = v(xzeros.bl$bit)
  let bl_rom_ones_$bit = v(xones.bl$bit)
  let bl_rom_checker_$bit = v(xchecker.bl$bit)
  let bl_rom_checker_inverse_$bit = v(xinverse.bl$bit)
  set columns = ( $columns so_rom_$bit so_rom_zeros_$bit so_rom_ones_$bit so_rom_checker_$bit so_rom_checker_inverse_$bit )
  set columns = ( $columns bl_rom_$bit bl_rom_zeros_$bit bl_rom_ones_$bit bl_rom_checker_$bit bl_rom_checker_inverse_$bit )
  set columns = ( $columns q_rom_$bit q_rom_zeros_$bit q_rom_ones_$bit q_rom_checker_$bit q_rom_checker_inverse_$bit )
end
wrdata rom.dat $columns
.endc

.end
