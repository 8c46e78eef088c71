# STATUS.busy fell before cal_error reached the host

After an ILFD error, the host polled STATUS until busy read low and then read cal_error as 0 (logic bench, ILFD error case, development run build/dev/logic/run). The sequencer's busy crossed to pclk through a two-flop synchroniser, but cal_error and the other results crossed through the results mailbox, whose handshake takes a few cycles more.

STATUS.busy now stays high until the mailbox has delivered the results that the sequencer holds, so a host that waits for busy to fall always reads current results.
