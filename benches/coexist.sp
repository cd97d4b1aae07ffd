* Tile behind the package while the sequencer reads the tuning words: read errors, spurs, output power and supply bounce

* SUPPLY AND PACKAGE
* 1 nH and 0.5 ohm in each of the two supply pins
VSUPPLY supply 0 {vdd}
LPIN_VDD supply pin_vdd 1n
RPIN_VDD pin_vdd vdd_t 0.5
LPIN_VSS vss_t pin_vss 1n
RPIN_VSS pin_vss 0 0.5
IREF vdd_t iref {iref}

* The tile reaches the bench's ground only through the two pins' inductors, so at the first
* tiny time steps its level floats and KLU stopped the extracted tile at 4e-19 s; a 1 Tohm
* shunt at every node gives it a level and draws nothing that shows.
.option rshunt=1e12

* DRIVE
* The four phases of the drive bench, each from 50 ohm, referenced to the tile's VSS as an
* on-chip source would be; returned to the bench's ground instead, the drive closes a loop
* through the VSS pin.
.param period={1/1.2g}
VS0 s0 0 sin(0 0.6 1.2g 0)
VS90 s90 0 sin(0 0.6 1.2g {period/4})
VS180 s180 0 sin(0 0.6 1.2g {period/2})
VS270 s270 0 sin(0 0.6 1.2g {3*period/4})
ES0 e0 vss_t s0 0 1
ES90 e90 vss_t s90 0 1
ES180 e180 vss_t s180 0 1
ES270 e270 vss_t s270 0 1
RS0 e0 in0 50
RS90 e90 in90 50
RS180 e180 in180 50
RS270 e270 in270 50

* TANK AND LOAD, on the tile's own VDD port
.param rloss={2*3.141592653589793*2.4g*3.2n/12}
LP vdd_t tank_p 3.2n
RLP tank_p outp {rloss}
LN vdd_t tank_n 3.2n
RLN tank_n outn {rloss}
RLOAD outp outn 100

* CODE
* 6, the drive bench's code, at the tile's own levels
VT0 tune0 vss_t 0
ET1 tune1 vss_t vdd_t vss_t 1
ET2 tune2 vss_t vdd_t vss_t 1
VT3 tune3 vss_t 0

* SEQUENCER
* The ROM bench's, clocked by d_osc at 100 MHz: the ROM bench's pulse clock through an
* adc_bridge stops the deck at a 10 ps step. The first rising edge comes 10 ns in, as there.
VCONTROL control 0 0
ACLOCK control clk clock
.model clock d_osc(cntl_array=[0 1] freq_array=[100meg 100meg] duty_cycle=0.5 init_phase=180
+ rise_delay=1e-12 fall_delay=1e-12)
ACLOCK_N clk clk_n inverter

.model inverter d_inverter(rise_delay=50p fall_delay=50p)
.model gate d_and(rise_delay=50p fall_delay=50p)
.model flop_low d_dff(clk_delay=50p rise_delay=50p fall_delay=50p ic=0)
.model flop_high d_dff(clk_delay=50p rise_delay=50p fall_delay=50p ic=1)
.model bridge dac_bridge(out_low=0 out_high=1 t_rise=100p t_fall=100p)

APHASE0 phase3 clk NULL NULL phase0 phase0_n flop_high
APHASE1 phase0 clk NULL NULL phase1 NULL flop_low
APHASE2 phase1 clk NULL NULL phase2 NULL flop_low
APHASE3 phase2 clk NULL NULL phase3 NULL flop_low

AADVANCE phase0 clk_n NULL NULL advance NULL flop_low
AWORD0 word3 advance NULL NULL word0 NULL flop_high
AWORD1 word0 advance NULL NULL word1 NULL flop_low
AWORD2 word1 advance NULL NULL word2 NULL flop_low
AWORD3 word2 advance NULL NULL word3 NULL flop_low

ASELECT0 [word0 phase0_n] select0 gate
ASELECT1 [word1 phase0_n] select1 gate
ASELECT2 [word2 phase0_n] select2 gate
ASELECT3 [word3 phase0_n] select3 gate

* SEQUENCER OUTPUTS
* Each bridge gives 0 to 1 V; a behavioural source turns it into the input of an inverter of
* kit devices on the tile's own supply, so the charge of every ROM input comes from the tile's
* VDD and returns to its VSS.
ABRIDGE [phase0_n phase2 select0 select1 select2 select3] [pre_n_b latch_b wsel0_b wsel1_b wsel2_b wsel3_b] bridge
.subckt driver bridge out vdd vss
BIN in vss v = (1 - v(bridge)) * v(vdd, vss)
XMP out in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMN out in vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends driver
XPRE pre_n_b pre_n vdd_t vss_t driver
XLATCH latch_b latch vdd_t vss_t driver
XWSEL0 wsel0_b wsel0 vdd_t vss_t driver
XWSEL1 wsel1_b wsel1 vdd_t vss_t driver
XWSEL2 wsel2_b wsel2 vdd_t vss_t driver
XWSEL3 wsel3_b wsel3 vdd_t vss_t driver

* SEQUENCER SUPPLY
* Internal charge per clock edge from the kit's standard-cell Liberty (tile note, Sequencer
* charge), drawn from the tile's VDD into its VSS as a 100 ps pulse at each clock edge. The
* pulses are logic, so no derivative is taken: a capacitor's current, rectified, drew 20 times
* the charge through the trapezoidal rule's ringing, and ddt() in a B source sent the supply to
* -2 V at a clock edge with no decap on the tile.
.param qrise=88.50f qfall=104.51f width=100p
.model late d_buffer(rise_delay={width} fall_delay={width})
.model quick_not d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model quick_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model pulse dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)
ALATE clk clk_late late
ALATE_N clk_late clk_late_n quick_not
AEARLY_N clk clk_early_n quick_not
ARISE [clk clk_late_n] rise quick_and
AFALL [clk_early_n clk_late] fall quick_and
AEDGES [rise fall] [rise_b fall_b] pulse
BCLOCK vdd_t vss_t i = {qrise / width} * v(rise_b) + {qfall / width} * v(fall_b)

XDUT in0 in90 in180 in270 outp outn tune0 tune1 tune2 tune3 iref wsel0 wsel1 wsel2 wsel3 pre_n latch
+ q0 q1 q2 q3 q4 q5 q6 q7 vdd_t vss_t tile

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 50 ns to settle, then one read sequence of the four words, 160 ns or 192 periods of 1.2 GHz,
* sampled at 160 ns / 16384 so that every tone of the sequence falls on a bin.
tran 9.765625p 210n 50n 10p

* THE ROM, every point of the window, against the tile's VSS
let vdd = v(vdd_t) - v(vss_t)
let latch = v(latch) - v(vss_t)
set columns = ( vdd latch )
foreach word 0 1 2 3
  let wsel$word = v(wsel$word) - v(vss_t)
  let wl_rom_$word = v(xdut.xmemory.wl$word) - v(vss_t)
  set columns = ( $columns wsel$word wl_rom_$word )
end
foreach bit 0 1 2 3 4 5 6 7
  let so_rom_$bit = v(xdut.xmemory.so$bit) - v(vss_t)
  let q_rom_$bit = v(q$bit) - v(vss_t)
  set columns = ( $columns so_rom_$bit q_rom_$bit )
end
wrdata coexist_rom.dat $columns

* SUPPLY, means over the window for the package's drop
let supply_ma = -1000 * i(VSUPPLY)
let vdd_port = v(vdd_t) - v(vss_t)
meas tran idd_ma avg supply_ma from=50n to=210n
meas tran vdd_port_v avg vdd_port from=50n to=210n

* OUTPUT AND BOUNCE, on the uniform grid
* The ROM's own rail is VDD_ROM, a net of the tile's schematic, so every extraction keeps its name.
linearize v(outp) v(outn) v(vdd_t) v(vss_t) v(xdut.vdd_rom) i(VSUPPLY)
let vd = v(outp) - v(outn)
let vdd = v(vdd_t) - v(vss_t)
let vdd_rom = v(xdut.vdd_rom) - v(vss_t)
let supply = -i(VSUPPLY)
wrdata coexist.dat vd vdd vdd_rom supply
.endc

.end
