# Control logic

The control logic (`rtl/westrim_ctrl.sv`) runs on ref_clk and is written through an 8-bit register port with a 5-bit address. A write takes effect on the reference edge that samples reg_we, and reg_rdata follows reg_addr without a clock. The registers leave reset two reference edges after rst_n rises, through the reset synchroniser, so a write on either of those edges is lost. Every register keeps its value through standby.

| Address | Name | Access | Reset | Meaning |
|---|---|---|---|---|
| 0x00 | CTRL | rw | 0x03 | bit 0 trim enable, bit 1 monitor enable; bits 7 to 2 must be 0 |
| 0x01 | SEL | rw | 3 | divider select, N = 2 x (5 + SEL); every accepted write sets the search request and loads ICP1 for the new N |
| 0x02 | ICP1 | rw | 14 | integral pump code; a write of SEL loads the code for the new N (22, 20, 19 and 14 at SEL 0 to 3) |
| 0x03 | ICP2 | rw | 54 | proportional pump code, held within ICP2_MIN to ICP2_MAX; the trim writes its result here through the same clamp; a write stops a trim |
| 0x04 | ICP2_MIN | rw | 47 | lowest code the trim may use; a write stops a trim |
| 0x05 | ICP2_MAX | rw | 63 | highest code the trim may use; a write stops a trim |
| 0x06 | MON_N | rw | 4 | monitor count N in units of 1024, 1 to 16 |
| 0x07 | MON_M | rw | 200 | monitor M per 4096 counts of N, 1 to 255 |
| 0x08 | MON_K | rw | 41 | monitor K per 4096 counts of N, 1 to 255 |
| 0x10 | STATUS | r, bit 3 w1c | 0x00 | status bits below |
| 0x11 | BAND | r | 4 | band in use or under trial |
| 0x12 | EST_LO | r | 0 | monitor estimate, bits 7 to 0 |
| 0x13 | EST_HI | r | 0 | monitor estimate, bits 15 to 8 |
| 0x14 | STATE | r | 0 | sequencer state: 0 reset, 1 preset, 2 band search, 3 align, 4 lock, 5 standby, 6 wake, 7 band_fail |

| STATUS bit | Name | Meaning |
|---|---|---|
| 0 | locked | lock declared and not lost since, and the reference running (also the locked pin) |
| 1 | band_fail | a full band search after two failed attempts did not lock; the loop is held in reset until SEL is written, and a write in standby or wake searches at wake |
| 2 | monitor_fail | the last calibration or measurement hit a code clamp or the iteration cap |
| 3 | write_error | a write was refused or clamped; cleared by writing 1 to this bit |
| 4 | trim_done | the last trim ended at the code of least estimate; a stopped trim leaves it clear |
| 5 | searching | a full band search is running |

The monitor receives N as MON_N x 1024 and M and K as MON_M x MON_N / 4 and MON_K x MON_N / 4 (rounded down), so M/N and K/N stay fixed when N changes. The defaults give N = 4096, M = 200 and K = 41. The estimate is the dead zone in fine steps with 8 fractional bits, the value of least estimate after a trim.

These writes set write_error:

| Write | Result |
|---|---|
| SEL above 3, MON_N of 0 or above 16, MON_M or MON_K of 0 | refused, no band search |
| ICP2_MIN above ICP2_MAX, ICP2_MAX below ICP2_MIN | refused |
| a pump code above 63 | clamped to 63 (then refused if it breaks the ICP2 limits) |
| ICP2 outside ICP2_MIN to ICP2_MAX | clamped to the nearer limit |
| CTRL with a reserved bit set | bits 1 and 0 are written |
| a read-only or unmapped address | ignored |

A write of ICP2_MIN or ICP2_MAX that leaves ICP2 outside the new range moves ICP2 to the limit.

A trim stops on these events:

| Event | ICP2 after | trim_done | Monitor |
|---|---|---|---|
| trim enable cleared (CTRL bit 0) | the best code measured so far, clamped | stays clear | idle until the next SEL write |
| a write of ICP2, ICP2_MIN or ICP2_MAX, refused or not | as the write left it | stays clear | idle until the next SEL write |
| any of these during calibration | as written | stays clear | calibrates, then idle |
| loss of lock, standby, monitor enable cleared | the best code, clamped | stays clear | calibrates and trims again at the next lock |

A register write wins over a trim write in the same cycle.

## Sequence

After reset the logic enables bias, ring and dividers with vctrl preset to mid-span for 128 ns, then searches the band. The search tries band 4, 2 or 6, then the odd neighbour (a successive approximation, where a count above target keeps the bit, since a higher band adds capacitance), and then the other band of the final pair. Each trial waits 16 reference cycles and counts fb_clk edges over 256 reference cycles against a target of 256, and the band with the count nearest 256 is kept. The logic then resets the PFD and the divider for two cycles, releases both on one reference edge and enables the pumps on the next.

Lock is declared after 64 consecutive reference cycles with early and late both clear. Once locked, loss of lock is four misses within 16 cycles or a 256-cycle count outside 251 to 261 (±2%). The first failure after a loss of lock retries in the same band with the pumps running. Any other first failure (no lock within 2048 cycles, no fb edge for 64 cycles, or the return of a lost reference) presets vctrl and retries in the held band. A second failure runs a full band search and a third sets band_fail. Lock clears the failure count.

Every accepted SEL write sets a search request, cleared when a full search starts. A write outside standby and wake starts the search at once; the fail state, standby entry and the wake exit read the request first, so a write on any cycle from standby entry to wake exit, the fail state included, runs a full search at wake.

The reference is watched from the fb_clk domain (`rtl/westrim_ref_watch.sv`). A toggle flop on ref_clk crosses into fb_clk through the two-flop synchroniser, and a counter of fb edges restarts at every toggle seen. At 16 edges it sets ref_lost, which clears locked (pin and STATUS) and gates pump_en at once, since no reference edge may come to act on it. ref_lost crosses back through the synchroniser and holds until the reference domain has seen it. When the reference returns, the sequencer takes it as a lock failure from a preset in the held band (then a full search, then band_fail, as below); in the preset, search or align states the step starts again from its preset. The README, section Sequence, gives the reason for the limit of 16.

| Signal | Domain | Meaning |
|---|---|---|
| ref_tog_q | ref_clk | toggles every reference edge |
| edges_q | fb_clk | fb edges since the last toggle seen, saturating at 16 |
| lost_q | fb_clk | 16 fb edges with no toggle seen; cleared by the handshake once the reference is back |
| return_o | ref_clk | one cycle when the reference domain first sees lost_q |

Standby opens the hold switch and stops pumps, ring, bias, dividers, the fb counter and the monitor. Wake closes the hold switch with bias and ring on and pumps off, waits 25 reference cycles (100 ns), then aligns as above and masks loss of lock for 128 cycles. Wake runs no band search unless standby cut a search short. A failure after wake follows the same retry order.

Each edge_cmp is clocked by its delayed reference and samples clk_out, so hit_top and hit_bot are 1 when the output was high at the delayed edge. They show that decision two delayed edges later and hold it for a reference period. The logic inverts them on the way into the monitor, which counts a hit when the delayed edge leads the output's rising edge, and every window waits 48 reference cycles after a code change, well past the comparators' pipeline.

Once locked, the monitor calibrates and measures, and the trim steps ICP2 one code at a time, starting upwards and waiting 256 cycles before each measurement. Each step starts from the last code measured, and a code whose estimate is below the best becomes the best. Eight codes in a row that are not below it, or a limit, return ICP2 to the best code, and the trim turns once if the first direction brought nothing; it ends when both directions have run out so. The estimate scatters by 1.3 to 1.5% a measurement at a count of 4096, about as much as one code moves the loop's jitter, so a single higher reading does not end a slope. A monitor failure restores the best code and ends the trim.

fb_clk edges reach the reference domain through a 12-bit Gray counter clocked by fb_clk, sampled by a two-flop synchroniser and decoded to binary. Each fb edge changes one bit, so a sample taken during an edge reads either neighbour count. In the logic bench we check the count against the edges the bench drives, at one, near one and 4.8 edges a reference cycle, with fb edges on the reference edge and 1 ps to either side, and we check that every counter step changes exactly one bit.
