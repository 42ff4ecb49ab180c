# Alignment and correction logic

`rtl/pipe8_logic.sv` turns the 15 raw comparator decisions into the 8-bit code. Each stage's two bits are captured half a period after the comparators strobe, in the middle of the window where the SR latches hold them, so no capture edge sits near a changing bit. Stages 1, 3, 5 and the flash are captured on rising CLK and stages 2, 4 and 6 on falling CLK. The falling-edge registers are retimed on the next rising edge (a half-period path), every group is delayed to the flash's cycle, and the code

    code = 64 D1 + 32 D2 + 16 D3 + 8 D4 + 4 D5 + 2 D6 + F,   Dk = SkH + SkL,   F = F2 + F1 + F0

is registered on rising CLK. Every combination of decisions lies in 0 to 255, so there is no clamp.

## Ports

| Port | Direction | Description |
|---|---|---|
| CLK | in | converter clock, 10 MHz; the input is sampled on its falling edge |
| RST_N | in | asynchronous reset, active low, released on rising CLK inside |
| S1H S1L ... S6H S6L | in | raw decisions of stages 1 to 6 (high and low comparator) |
| F2 F1 F0 | in | raw decisions of the flash |
| D[7:0] | out | output code, registered on rising CLK |
| DVALID | out | high while D holds a code of a warmed-up converter |

## Timing

| Item | Value |
|---|---|
| Latency | the sample taken at CLK falling edge t0 appears on D at the rising edge t0 + 450 ns (4.5 periods) |
| Reset | D and DVALID go to 0 as soon as RST_N is low, without a clock |
| Warm-up count | DVALID rises on the 35th rising CLK edge after RST_N rises: two edges of reset synchroniser, then a count of 32 (parameter WARMUP_CYCLES) |

The analog needs about 1.5 us after a valid supply and clock before its residues are right (the CMFB warm-up), and the conv records start 0.85 us after the clock at every corner. The count of 32 cycles, 3.4 us at 10 MS/s with the latency, leaves a margin of about four over that.

## Verification

| Check | What it does | Figure |
|---|---|---|
| logic bench, self-checking | every stage bit pair (the redundant 01 and 10 too) with every flash pattern, 32768 samples in a scrambled order, then the real-number model's raw decisions of a 4096-sample sine at -1 dBFS near Nyquist (typical fitted parameters in `benches/logic_model_parameters.txt`, taken from the model bench at tt); each bit changes 2.5 ns after its own strobe edge, so a capture on the wrong edge or cycle reads a neighbouring sample; D is compared with a reference formed in the testbench, and every sample after the warm-up count must be flagged valid | logic.failures |
| reset test | power-up with reset asserted and unknown inputs, release away from an edge, an asynchronous assertion mid-period and a second release; any X or Z on D or DVALID after reset, any valid flag before the 35th edge and any missing one after it are counted | logic.reset_unknowns |
| conv bench | the timed decisions of the whole-converter transient are replayed through this RTL in Icarus, and the SNDR is computed from its codes; the bench prints rtl_mismatches against its own table reconstruction | conv.sndr_db |
| stock flow | `flow/flow.tcl` runs the kit's OpenROAD flow with CORNERS = slow fast, then OpenSTA on the routed netlist and its parasitics at each Liberty corner with a 5 % derate | flow.route_violations and four slacks |

The planted logic fault (stages 2, 4 and 6 captured on rising CLK) is a patch applied to a copy; the logic bench counts 36453 failures with it (`tclsh scripts/logic.tcl` on a patched copy).

The conv replay builds the logic with a warm-up count of one cycle, because the bench's record starts 8.5 periods after its clock, where the settle waveforms show every corner warmed up. The product's count stays 32.

## Constraints and results

The SDC (`flow/constraint.sdc`) launches the odd-stage and flash inputs 5 ns after the falling edge and the even-stage inputs 5 ns after the rising edge, with 0.5 ns of clock uncertainty. RST_N is not timed, because its release passes the synchroniser.

| Figure | Value | Run |
|---|---|---|
| checked samples, failures | 36802 (4065 of them the model's sine), 0 | `tclsh scripts/logic.tcl` |
| reset checks, reset_unknowns | 185, 0 | same run |
| route violations | 0 | `signoff sim signoff/pipe8.toml flow` (2.3 minutes) |
| setup slack slow, fast | 44.28 ns, 44.42 ns | same run |
| hold slack slow, fast | 0.87 ns, 0.07 ns | same run, after the flow's hold repair at a 0.1 ns margin |

The binding setup path is the half-period retime of the even stages. The fast-corner hold slack is small but positive with the 0.5 ns uncertainty counted.
