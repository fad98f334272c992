# Model bandwidth

The model's response comes from a fit of a pole pair and one more pole to the AC response of `out_i` in the FVF block bench. Three faults made its bandwidth miss the `ac` bench by up to 60%.

- The single pole was fitted and then thrown away, so the model kept two of the three poles. When the follower, the trim pad and the wire loads were added to the block bench as the next stages of `out_i`, the fit chose the 143 kHz pole as the single one, and the model's bandwidth at tt rose from 129 to 385 kHz. The single pole is now the parameter `loop_pole_f` and the model uses all three.
- One start of the least-squares fit settled in a local minimum at ff_hot whose -3 dB point was 192 kHz against 128 kHz measured. The fit now starts from eight fixed guesses and keeps the closest.
- The model bench characterises the part twice, at the corner and at the trim conditions, in folders of the same names, so the second run overwrote the first run's files. The printed figures were right, but the files on disk were not the ones they came from. The block folders now carry the supply and temperature.

After the three changes the model's bandwidth is 131.1, 128.8 and 120.2 kHz against the `ac` bench's 126.8, 131.8 and 112.1 kHz at tt, ss_cold and ff_hot (`signoff sim ... model` at each corner, core extracted). The model row did not move: 0.0017, 0.0042 and 0.0018 pp.
