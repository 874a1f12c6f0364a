* ==============================================================================
* receiver.inc        bench conditions around the whole receiver
* ==============================================================================

* ------------------------------------------------------------------------------
* Defaults
* ------------------------------------------------------------------------------

.param ripple       = 60m
.param ripple_phase = 0
.param rf_amp       = 0
.param rf_mv        = 40
.param enable_start = 1
.param enable_time  = 5u
.param stair        = 1
.param code         = 16
.param dc_levels    = 0
.param preset_time  = 5u
.param step_time    = 10u
.param carrier_on   = 1
.param carrier_off  = 1.00001

* A source with no ripple keeps one period for the whole run, because every
* corner of a pulse is a breakpoint that costs the simulator about ten points.
.param ripple_period = {ripple > 0 ? 62.5n : 1}

* staircase length: preset, then codes 0 to 31
.param stair_stop   = {preset_time + 32 * step_time}

.csparam ripple_level = {ripple}
.csparam rf_level     = {rf_mv}
.csparam half_supply  = {vdd / 2}
.csparam preset_level = {preset_time}
.csparam step_level   = {step_time}
.csparam stair_end    = {stair_stop}

* ------------------------------------------------------------------------------
* Time-step control
* ------------------------------------------------------------------------------

* Charge tolerance 0.3 pC in place of 0.01 pC. At the default, nodes that
* hold a few femtocoulombs set the step after every ripple edge, about
* 3,900 time points a microsecond. Here it is about 1,200, and the carrier
* keeps its own grid of breakpoints below.
.option chgtol = 3e-13

* ------------------------------------------------------------------------------
* Supply with CPU ripple
* ------------------------------------------------------------------------------

Vsupply      supply 0          dc {vdd} ac 1
Vripple      vdd    supply     PULSE({-ripple / 2} {ripple / 2} {ripple_phase} 1n 1n 30.25n {ripple_period})
Vload_supply load_supply 0     dc {vdd}
Vload_ripple load_vdd load_supply PULSE({-ripple / 2} {ripple / 2} {ripple_phase} 1n 1n 30.25n {ripple_period})

* ------------------------------------------------------------------------------
* Reference current
* ------------------------------------------------------------------------------

Ireference   vdd iref 10n
Rreference   vdd iref 1G
Creference   iref 0   1p

* ------------------------------------------------------------------------------
* Enable and code from the MCU side
* ------------------------------------------------------------------------------

Venable      enable_source 0 dc {enable_start * vdd} ac {dc_levels} PWL(0 {enable_start * vdd} {enable_time} {enable_start * vdd} {enable_time + 2n} {vdd})
Renable      enable_source en 1k

* In staircase mode bit k first rises when the count reaches 2^k, so the code counts up one a step.
* An AC run takes its operating point from time zero, so with dc_levels at 1
* the code lines start at the code, and they and en follow the rail in AC as
* lines driven from the same rail would.
.param bit0 = {code - 2 * floor(code / 2)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit2 = {floor(code / 4) - 2 * floor(code / 8)}
.param bit3 = {floor(code / 8) - 2 * floor(code / 16)}
.param bit4 = {floor(code / 16) - 2 * floor(code / 32)}

Vcode0       code0_source 0 dc {vdd * dc_levels * bit0} ac {dc_levels * bit0} PULSE({vdd * dc_levels * bit0} {vdd * (stair + (1 - stair) * bit0)} {preset_time + stair * 1 * step_time}  5n 5n {stair > 0.5 ? 1 * step_time - 5n : 1}  {stair > 0.5 ? 2 * step_time : 2})
Vcode1       code1_source 0 dc {vdd * dc_levels * bit1} ac {dc_levels * bit1} PULSE({vdd * dc_levels * bit1} {vdd * (stair + (1 - stair) * bit1)} {preset_time + stair * 2 * step_time}  5n 5n {stair > 0.5 ? 2 * step_time - 5n : 1}  {stair > 0.5 ? 4 * step_time : 2})
Vcode2       code2_source 0 dc {vdd * dc_levels * bit2} ac {dc_levels * bit2} PULSE({vdd * dc_levels * bit2} {vdd * (stair + (1 - stair) * bit2)} {preset_time + stair * 4 * step_time}  5n 5n {stair > 0.5 ? 4 * step_time - 5n : 1}  {stair > 0.5 ? 8 * step_time : 2})
Vcode3       code3_source 0 dc {vdd * dc_levels * bit3} ac {dc_levels * bit3} PULSE({vdd * dc_levels * bit3} {vdd * (stair + (1 - stair) * bit3)} {preset_time + stair * 8 * step_time}  5n 5n {stair > 0.5 ? 8 * step_time - 5n : 1}  {stair > 0.5 ? 16 * step_time : 2})
Vcode4       code4_source 0 dc {vdd * dc_levels * bit4} ac {dc_levels * bit4} PULSE({vdd * dc_levels * bit4} {vdd * (stair + (1 - stair) * bit4)} {preset_time + stair * 16 * step_time} 5n 5n {stair > 0.5 ? 16 * step_time - 5n : 1} {stair > 0.5 ? 32 * step_time : 2})
Rcode0       code0_source code0 1k
Rcode1       code1_source code1 1k
Rcode2       code2_source code2 1k
Rcode3       code3_source code3 1k
Rcode4       code4_source code4 1k

* ------------------------------------------------------------------------------
* RF from 50 ohm through the board L-match
* ------------------------------------------------------------------------------

* Lp and Cs match 50 ohm to the loss of Lp in parallel with the gate network,
* which looks like 0.27 pF at 915 MHz.
.param carrier_hz = 915meg
.param match_l    = 55n
.param match_c    = 0.28p
.param match_q    = 25
.param match_loss = {match_q * 6.283185307 * carrier_hz * match_l}

* The carrier is resolved by a breakpoint every fifth of a period while it is
* on. Step control alone took about 8 points a period and read the detector
* step 40% low, and a fixed 50 ps step everywhere would cost four times more.
.param resolve       = {1 / carrier_hz / 5}
.param resolve_count = {ceil((carrier_off - carrier_on) / (4 * resolve)) + 1}

Vresolve     resolve  0       PULSE(0 0 {carrier_on} {resolve} {resolve} {resolve} {4 * resolve} {resolve_count})
Rresolve     resolve  0       1k

Venvelope    envelope 0       PWL(0 0 {carrier_on} 0 {carrier_on + 20n} 1 {carrier_off} 1 {carrier_off + 20n} 0)
Bcarrier     carrier  0       V = {rf_amp} * v(envelope) * sin(6.283185307 * {carrier_hz} * time)
Vcarrier_ac  emf      carrier dc 0 ac 1
Rsource      emf      source  50
Cseries      source   rfin    {match_c}
Lshunt       rfin     0       {match_l}
Rshunt_loss  rfin     0       {match_loss}

* ------------------------------------------------------------------------------
* Receiver and its MCU load
* ------------------------------------------------------------------------------

Xdut         vdd 0 en iref rfin code4 code3 code2 code1 code0 wake saswur_analog
Xload        wake load_vdd 0 mcu_input
Cwake        wake 0 20f

.include benches/mcu_input.inc
