# PRBS31 case counted a word the checker keeps

The PRBS31 case first expected the bit counter to hold 7 words of bits for an 8-word stream followed by zeros, whatever the fold phase. When the stream ends half way through a word, that word holds the last 32 bits of the stream and 32 zeros, which differ from the sequence in only 4 to 6 bits, so the checker keeps sync (it loses it above 8 errors) and counts it, and loses sync in the all-zero word after it. The counters then read 8 words and the errors of both closing words. The case now computes the counts for both fold phases from the bits that follow the stream, requires one of them, and takes the fold phase from the errors.
