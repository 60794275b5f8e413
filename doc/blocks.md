# Block interfaces

Every analog block is one subcircuit in `blocks/NAME.spice`, with the ports below in exactly this order.
Buses are written bit by bit, most significant bit first (`band3 band2 band1 band0`, `tap0 ... tap15`).
Logic levels are CMOS, 0 V and vdd. Every `ibias` pin receives one output of the bias cell's
constant-gm core, which the block sinks in a diode-connected nfet_01v8 to vss and mirrors where it
needs current. That current is near 20 uA at tt but follows mobility and the resistor corner, so
each block must work over the whole range below (`vco_bias_ua` of the vco bench, schematic, runs
of 22 December).

| Corner | tt | ss | ff | slow_cold | fast_hot_low | slow_low_passives | fast_high_passives |
|---|---|---|---|---|---|---|---|
| ibias, uA | 19.9 | 18.2 | 20.6 | 13.4 | 21.8 | 20.9 | 12.5 |

The vco, vco start, divider, dll, model, loop and settle benches take ibias from the bias cell itself, and the
detector and aux benches from an ideal 20 uA source.

| Block | Ports, in order |
|---|---|
| refbuf | ref tap0 tap2 tap4 tap12 trk_p trk_n pump_en clk dll_ref vdd vss |
| sspd | vbuf_p vbuf_n trk_p trk_n pump_en pol gear sweep preset vpreset hold_p hold_n vctrl vc1 ibias vdd vss |
| lpf | vctrl vc1 gear vdd vss |
| vco | vctrl band3 band2 band1 band0 coil_p coil_n vbuf_p vbuf_n vdiv_p vdiv_n ibias vdd vss |
| coil | p n vss |
| dll | dll_ref dll_start tap0 tap1 ... tap15 ibias vdd vss |
| aux | vbuf_p vbuf_n hold_p hold_n tap0 tap1 ... tap15 step arm mode ring_rst hi lo ibias vdd vss |
| divider | vdiv_p vdiv_n ck_t ck_c dqs_0 dqs_90 dqs_180 dqs_270 ibias vdd vss |
| bias | vdd vss en ib_sspd ib_vco ib_dll ib_aux ib_div vpreset |

## Signals between blocks

| Signal | From | To | Level and timing |
|---|---|---|---|
| ref | pad | refbuf | 100 MHz CMOS clock through 50 ohm, 0.3 ns edges |
| clk | refbuf | logic | buffered reference, rising edge is the sampling instant plus the buffer delay |
| dll_ref | refbuf | dll | buffered reference for the DLL |
| tap0 ... tap15 | dll | aux, refbuf | reference delayed by k x 625 ps after tap0, full swing; tap0 reaches refbuf as a port for the aligned hold, not yet used |
| trk_p, trk_n | refbuf | sspd | track while tap12 is high and the reference is low, hold from the reference edge (through a copy of the aux tap path, about 0.4 ns later) until tap12; the dummy track-and-hold in sspd tracks in antiphase |
| pump_en | refbuf | sspd | high from tap2 to tap4 (1.25 ns), Gm output on vctrl only then |
| vbuf_p, vbuf_n | vco | sspd, aux | regulated buffer, 300 mV differential peak (255 to 345 mV), common mode 0.8 to 1.0 V |
| vdiv_p, vdiv_n | vco | divider | CML, at least 400 mV differential peak, common mode 1.2 to 1.5 V |
| hold_p, hold_n | sspd | aux | main held voltage, the phase error in lock |
| vctrl, vc1 | sspd, lpf | vco, lpf | control voltage 0.35 to 1.45 V; the sweep current enters vc1 only |
| vpreset | bias | sspd | 0.35 V preset level |
| band3 ... band0 | logic | vco | bank code, a higher code gives a higher frequency |
| pol, gear, sweep, preset | logic | sspd, lpf | edge polarity, acquisition gear, sweep current on, preset switches on |
| step | logic | aux | toggle, one tap backwards (15, 14, ... 0, 15) per change, within 3 reference cycles |
| arm | logic | aux | aux mode: a rising edge allows exactly one evaluation, whose result hi and lo then hold until the next rising edge, within 4 reference cycles |
| mode | logic | aux | 1 compares the aux sample, 0 compares the main held voltage at each rising edge of tap8, updated every cycle |
| ring_rst | logic | aux | asynchronous, active high, sets the tap select ring to tap15 alone and clears its synchronisers; step is held low meanwhile |
| hi, lo | aux | logic | hi when the compared voltage is above +150 mV, lo when below -150 mV |
| dll_start | logic | dll | low holds the DLL at minimum delay, high lets it lock; the logic waits 128 cycles after it before the preset |
