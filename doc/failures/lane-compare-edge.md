# Lane bench: streams compared on the wrong clk2g edge

The first lane bench read the eight converter outputs on the rising edge of
`clk2g`. The converters change close to that edge by design (the 2 GHz CML clock
and the data go through identical converters), and the deserialisers sample on
the falling edge, in the middle of the bit. In a whole-lane run at tt the outputs
moved within 2.2 ps of the bench's sampling edge, so the bench's samples were a
race, and its check of the two transistor deserialisers against those samples
reported 64 mismatches in 144 bits. The bit count of the row also left out the
deserialisers' words, which are the IP's real outputs.

The bench now samples the streams on the falling edge of `clk2g`, as the
deserialisers do, and compares the deserialisers' words with the sent bits at one
latency for both (a slip between them counts as errors). `bit_errors` is the sum
of the errors of the eight reassembled streams and those of the words.
