# cal_fsm drew calibrating current under a held force

## What failed

With code 15 forced after freeze and the rail held at 1.8 V, the first cut drew about 5.7 µA. The force and code_in synchronisers and the reset synchroniser were clocked on every cycle, and the clock gate stayed open for as long as force was high, so a held force cost as much as a climb.

## Cause

The clock gate enable held force and both stages of its synchroniser, and every synchroniser sat on the gated clock.

## Fix

The synchronisers sit behind a clock gate of their own, open while the reset is asserted, while force differs from a synchroniser stage or, with force or its synchroniser high, while code_in differs from the code_in synchroniser. The reset synchroniser had a separate gate at first. The two now share one, because each is held reset or clocked with its own value while the other runs. The main gate opens for those changes and stays open only until the forced code or the restart at 8 has loaded, so it closes about two cycles after the last change. The force_tb bench checks that strobes stop under a held force and that the synchronisers are not clocked during a climb.
