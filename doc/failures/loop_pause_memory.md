# Main job: the whole IP's run killed for memory

## What failed

The first `make loop` at tt that printed its progress paused the whole IP's settling run in ngspice's pipe mode every 5 reference cycles. After the first pause, at 0.115 µs, the run was killed by the kernel for lack of memory. Its ngspice held 5.6 GB against the 3.4 GB of a whole-IP batch run, and 28 GB of address space. In a clean-clone CI run at the same time, the settling run of the PLL at ff, paused every 10 cycles in the same way, grew from 0.67 to 1.7 GB by cycle 70, against the 1 GB that it had reserved in the memory ledger.

## Cause

ngspice keeps memory at every `stop`/`resume` pause of a transient in pipe mode. The PLL's own settling deck at tt held 392 MB over 300 ns run in one piece, in pipe mode or in batch mode, and 672 MB with six pauses in the same 300 ns. The whole IP's matrix and device state are about ten times the PLL's, so each pause costs it far more. The simulations that ran beside the loop at that time (three decks outside the memory ledger) made the machine run out first.

## Fix

The long runs no longer pause. The settling runs of the PLL and of the whole IP, and the word bench, run in batch mode and write their saved vectors to a raw file (`ngspice -b -r`), which the bench reads while it grows. The bench prints its progress and applies the settling rule to the vectors up to each check time, and it stops ngspice once the rule holds, so the figures are those that the paused runs gave at the same check. Reading the raw file has unit tests (a known answer, a record cut short, and a missing vector, header or data section), and so does the streamed run (ran to the end, stopped early, a missing vector, a broken deck and a run that ends too soon).
