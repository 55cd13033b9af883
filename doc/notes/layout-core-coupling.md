# Core feedback row coupling

The first extraction of the core put 5.2 fF between INP and OUT and only 0.45 fF between INN and OUT. OUT ran on the met2 track next to INP in the feedback row, with INN one track further away.

OUT now runs between INP and INN, which gives 4.5 fF and 4.1 fF.
