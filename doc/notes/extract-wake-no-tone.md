# Wake-up extractor accepted a record without a tone

A wake record whose output holds only its 0.5 V bias level gives tone amplitudes of about 3e-15 and 5e-15 V in the two windows, because the single-bin DFT over whole cycles leaves round-off of the offset in the tone bin. Without a floor, `wake_errors` returned a gain error from that ratio instead of failing. It now fails when the tone amplitude in a window is below 1e-9 of the largest output value in that window.
