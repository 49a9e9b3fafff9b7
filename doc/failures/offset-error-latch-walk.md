# Offset bench: the error latch's walk moved L1 0's trim

The earlier offset deck walked all three trims together along fixed PWL staircases,
because one transient without a controller cannot know where L1 0's search will
stop. The error latch reads `s0`, the phase-0 summer output, and L1 0's trim moves
`s0`, so the error latch saw L1 0's step of about 1 mV a code on top of its own. Its
residual and range were not those of the logic, and the error residual decided
`residual_mv` in six of ten runs.

The deck now runs the searches in its `.control` block: it stops at each decision,
reads the held outputs and sets the next codes. L1 0 and L1 1 search together, and
the error latch starts its own search a dwell after L1 0 is done, with L1 0's code
held. Its range windows run at its own full code with L1 0 at its final code. Note
that `rx_logic` still starts the three searches together, so the logic reaches the
bench's error code only where L1 0 finishes first (see the open points of the
offset document). Runs: `build/signoff/offset_*`, schematic.
