# A restart written alone clears relock

## What happened

ctrl holds the restart command, relock and the force bits in one byte, and every ctrl write set all of them. A restart written as 0x01 therefore cleared relock and the force bits. A part restarted that way did not relock after a later loss, and force bits written ahead of the restart were lost at the restart itself. The register block had no read port either, so neither the bits nor lock, err and band could be read.

With the old write rule the logic bench's new cases fail as follows (`make logic-mutants`, patch logic_restart_clears_relock, typical fit, 500 MHz):

| Case | Failure |
|---|---|
| restart_alone_keeps_relock | ctrl reads 0x00 after 0x01, and no new start follows the loss after a step beyond the band's reach |
| restart_alone_keeps_force | pcmp runs on bands 2 and 3 after 0x01 instead of the forced band 2 |

## Cause

The restart bit is a command, while bits [4:1] are settings, and the write rule did not tell them apart.

## Fix

A ctrl write whose bits [4:0] read 0x01 restarts and leaves relock and the force bits as they are. Every other ctrl write sets all four, so new force bits and a restart still go in one write.

The register block now has a read port, reg_rdata. It is registered, so it is known from reset, and it shows the register that reg_addr selected at the last clk_div edge. Address 3 holds the status.

| Address | Name | Read |
|---|---|---|
| 0 | ctrl | [1] relock, [2] force the band, [4:3] forced band; [0] reads 0 |
| 1 | icode | [2:0] interpolator code |
| 2 | lockcnt | [1:0] lock count setting |
| 3 | status | [0] lock, [2:1] err, [4:3] band |

The lock bit passes two synchroniser flops first, because the lock pin falls with a raw vmon flag between clock edges, so it reads the pin three clk_div edges late. The bench case register_read_back checks the reset values, every written field with its unused bits dropped, and the status through a search, a lock and an err 01.
