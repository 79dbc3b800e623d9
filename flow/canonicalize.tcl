# Keep the fine code's flops apart

# Mark the flops of the binary fine code and of the units to keep. Unit 7
# loads the same value as fine[9], and opt_merge would otherwise fold the two
# into one flop, which leaves unit 7 without a flop of its own.
setattr -set keep 1 */w:fine_code */w:unit_code %u %ci1 */c:* %i
