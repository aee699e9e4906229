# Controller: gap in the above mask when droop falls

The first mask for `above` after a droop was `droop | release`, with the release request set on the falling edge of droop. In the step test an above pulse that straddled the droop release was counted twice, because for one clock-to-Q delay neither term was high and `above & ~mask` glitched.

Fix: the release request is set on the rising edge of droop and is served only once droop has fallen (`req_release & ~droop` starts the pulse). The mask is `droop | req_release | (pulse & serve_release)`, so its terms overlap at every hand-over.
