# Window trip spread from cascodes splitting a shared drain

The first cut of didt_window fed both comparators from one input pair by splitting each drain into two cascodes, one to the hi comparator and one to the lo comparator, and split the threshold pair's drains the same way. On a copy of `signoff/didt_window.toml` without its layout key, `signoff sim` of the window bench with 8 mismatch samples at tt gave a trip sigma of 11.6 mV for flag_hi and 17.3 mV for flag_lo at s2, against the plan's 3 mV.

Two cascodes on one source node divide its current by their own threshold difference. The error current is the cascode's gm times that difference, and the cascodes ran in weak inversion with about 1.7 times the input device's gm, so a 4/0.3 um cascode pair put about 8 mV at s2 per split, and each comparator saw four splits.

Each input and threshold device is now two halves with drains of their own, one for each comparator, and every drain has its own cascode, so a cascode carries exactly its device's current. The gates, sources and the load on s2 are unchanged. Each comparator then sees a half-size pair (1.4/1.4 um), whose sigma is about 3.9 mV by the kit's matching, so the plan's 3 mV per comparator is not reached. The same bench with 6 samples gave a trip sigma of 7.6 to 9.9 mV at s2 at tt and ss_cold, and the spread that the macro's rows see is in the README.
