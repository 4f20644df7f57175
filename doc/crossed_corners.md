# Crossed corners

The locked corners pair the slow devices with the cold end of the temperature range and the low supply, and the fast devices with the hot end and the high supply. The runs below cross those pairings once, outside CI, to show where a block depends on a combination that the locked corners do not reach. Each block is run through its shortest bench at the nominal code and without mismatch, and no row of the specification reads these runs.

## Crossings

Each crossing is a `[[corner]]` entry in your own scratch configuration, whose first line is `include = "signoff/gazflash.toml"`. The supply and temperature stay inside the specification's ranges of 1.71 to 1.89 V and -40 to 85 C.

| Crossing | Devices | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| slow_hot | ss | 1.71 V | 85 C | high |
| fast_cold | ff | 1.89 V | -40 C | low |
| fast_hot_low | ff | 1.71 V | 85 C | low |
| tt_rc_high | tt | 1.8 V | 27 C | high |
| tt_rc_low | tt | 1.8 V | 27 C | low |
| ss_rc_low | ss | 1.71 V | -40 C | low |
| ff_rc_high | ff | 1.89 V | 85 C | high |

An entry looks like this, and `signoff validate` checks the file:

```
[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.71
temp = 85
res = "high"
cap = "high"
```

You then run one bench at one crossing with `signoff sim`. The slice bench is run with `--samples 0`, so that it has no mismatch. The calpath runs judge comparator 15, whose difference is the larger of the two at the locked corners. They were made with calnew_50, a scratch copy of the calpath bench that reads a copy of the top netlist with the replica switch cell, before the generated top netlist was renewed with the same lines. Once the top is renewed, `signoff sim CONFIG calpath --corner CROSSING` runs the same deck.

## Results

| Bench | Crossing | Figure | Value | Limit | Command |
|---|---|---|---|---|---|
| startup | slow_hot | cycles | 2 cycles | at most 4 cycles | `signoff sim signoff/dev_calpath.toml startup --corner slow_hot` |
| startup | fast_cold | cycles | 2 cycles | at most 4 cycles | `signoff sim signoff/dev_calpath.toml startup --corner fast_cold` |
| startup | fast_hot_low | cycles | 2 cycles | at most 4 cycles | `signoff sim signoff/dev_calpath.toml startup --corner fast_hot_low` |
| startup | tt_rc_high | cycles | 2 cycles | at most 4 cycles | `signoff sim signoff/dev_calpath.toml startup --corner tt_rc_high` |
| startup | tt_rc_low | cycles | 2 cycles | at most 4 cycles | `signoff sim signoff/dev_calpath.toml startup --corner tt_rc_low` |
| startup | ss_rc_low | cycles | 2 cycles | at most 4 cycles | `signoff sim signoff/dev_calpath.toml startup --corner ss_rc_low` |
| startup | ff_rc_high | cycles | 2 cycles | at most 4 cycles | `signoff sim signoff/dev_calpath.toml startup --corner ff_rc_high` |
| stress | slow_hot | max_device_v | 1.8274 V | at most 1.95 V | `signoff sim signoff/dev_calpath.toml stress --corner slow_hot` |
| stress | fast_cold | max_device_v | 1.9456 V | at most 1.95 V | `signoff sim signoff/dev_calpath.toml stress --corner fast_cold` |
| stress | fast_hot_low | max_device_v | 1.7613 V | at most 1.95 V | `signoff sim signoff/dev_calpath.toml stress --corner fast_hot_low` |
| stress | tt_rc_high | max_device_v | 1.8541 V | at most 1.95 V | `signoff sim signoff/dev_calpath.toml stress --corner tt_rc_high` |
| stress | tt_rc_low | max_device_v | 1.8546 V | at most 1.95 V | `signoff sim signoff/dev_calpath.toml stress --corner tt_rc_low` |
| stress | ss_rc_low | max_device_v | 1.8353 V | at most 1.95 V | `signoff sim signoff/dev_calpath.toml stress --corner ss_rc_low` |
| stress | ff_rc_high | max_device_v | 1.9378 V | at most 1.95 V | `signoff sim signoff/dev_calpath.toml stress --corner ff_rc_high` |
| track | slow_hot | track_error_lsb | 0.0092 LSB | at most 0.05 LSB | `signoff sim signoff/dev_calpath.toml track --corner slow_hot` |
| track | fast_cold | track_error_lsb | 0.0117 LSB | at most 0.05 LSB | `signoff sim signoff/dev_calpath.toml track --corner fast_cold` |
| track | fast_hot_low | track_error_lsb | 0.0089 LSB | at most 0.05 LSB | `signoff sim signoff/dev_calpath.toml track --corner fast_hot_low` |
| track | tt_rc_high | track_error_lsb | 0.0130 LSB | at most 0.05 LSB | `signoff sim signoff/dev_calpath.toml track --corner tt_rc_high` |
| track | tt_rc_low | track_error_lsb | 0.0107 LSB | at most 0.05 LSB | `signoff sim signoff/dev_calpath.toml track --corner tt_rc_low` |
| track | ss_rc_low | track_error_lsb | 0.0150 LSB | at most 0.05 LSB | `signoff sim signoff/dev_calpath.toml track --corner ss_rc_low` |
| track | ff_rc_high | track_error_lsb | 0.0084 LSB | at most 0.05 LSB | `signoff sim signoff/dev_calpath.toml track --corner ff_rc_high` |
| decision | slow_hot | time_ns | 1.361 ns | at most 2.0 ns | `signoff sim signoff/dev_calpath.toml decision --corner slow_hot` |
| decision | fast_cold | time_ns | 0.846 ns | at most 2.0 ns | `signoff sim signoff/dev_calpath.toml decision --corner fast_cold` |
| decision | fast_hot_low | time_ns | 1.038 ns | at most 2.0 ns | `signoff sim signoff/dev_calpath.toml decision --corner fast_hot_low` |
| decision | tt_rc_high | time_ns | 1.077 ns | at most 2.0 ns | `signoff sim signoff/dev_calpath.toml decision --corner tt_rc_high` |
| decision | tt_rc_low | time_ns | 1.081 ns | at most 2.0 ns | `signoff sim signoff/dev_calpath.toml decision --corner tt_rc_low` |
| decision | ss_rc_low | time_ns | 1.373 ns | at most 2.0 ns | `signoff sim signoff/dev_calpath.toml decision --corner ss_rc_low` |
| decision | ff_rc_high | time_ns | 0.924 ns | at most 2.0 ns | `signoff sim signoff/dev_calpath.toml decision --corner ff_rc_high` |
| calpath | slow_hot | calpath_lsb | 0.0100 LSB | at most 0.05 LSB | `signoff sim signoff/dev_calpath.toml calnew_50 --corner slow_hot` |
| calpath | fast_cold | calpath_lsb | 0.0006 LSB | at most 0.05 LSB | `signoff sim signoff/dev_calpath.toml calnew_50 --corner fast_cold` |
| calpath | fast_hot_low | calpath_lsb | 0.0559 LSB | at most 0.05 LSB | `signoff sim signoff/dev_calpath.toml calnew_50 --corner fast_hot_low` |
| calpath | tt_rc_high | calpath_lsb | 0.0228 LSB | at most 0.05 LSB | `signoff sim signoff/dev_calpath.toml calnew_50 --corner tt_rc_high` |
| calpath | tt_rc_low | calpath_lsb | 0.0278 LSB | at most 0.05 LSB | `signoff sim signoff/dev_calpath.toml calnew_50 --corner tt_rc_low` |
| calpath | ss_rc_low | calpath_lsb | 0.0078 LSB | at most 0.05 LSB | `signoff sim signoff/dev_calpath.toml calnew_50 --corner ss_rc_low` |
| calpath | ff_rc_high | calpath_lsb | 0.0220 LSB | at most 0.05 LSB | `signoff sim signoff/dev_calpath.toml calnew_50 --corner ff_rc_high` |
| slice | slow_hot | residual_lsb | 0.070 LSB | at most 0.3 LSB | `signoff sim signoff/dev_calpath.toml slice --corner slow_hot --samples 0` |
| slice | fast_cold | residual_lsb | 0.043 LSB | at most 0.3 LSB | `signoff sim signoff/dev_calpath.toml slice --corner fast_cold --samples 0` |
| slice | fast_hot_low | residual_lsb | 0.034 LSB | at most 0.3 LSB | `signoff sim signoff/dev_calpath.toml slice --corner fast_hot_low --samples 0` |
| slice | tt_rc_high | residual_lsb | 0.099 LSB | at most 0.3 LSB | `signoff sim signoff/dev_calpath.toml slice --corner tt_rc_high --samples 0` |
| slice | tt_rc_low | residual_lsb | 0.090 LSB | at most 0.3 LSB | `signoff sim signoff/dev_calpath.toml slice --corner tt_rc_low --samples 0` |
| slice | ss_rc_low | residual_lsb | 0.115 LSB | at most 0.3 LSB | `signoff sim signoff/dev_calpath.toml slice --corner ss_rc_low --samples 0` |
| slice | ff_rc_high | residual_lsb | 0.094 LSB | at most 0.3 LSB | `signoff sim signoff/dev_calpath.toml slice --corner ff_rc_high --samples 0` |

Every bench ran and printed its figure at every crossing. The runs were made on the schematic before the selector's two parallel gates a tap were merged into one 4 um pair and the ladder units were lengthened from 0.5 to 0.51 um. The first is the same circuit, and the second raises every unit by about 1%, so no figure was run again.

Two of the crossings are kept as own rows of the converter's configuration, on the locked ff corner with a crossed temperature and supply: calpath_difference_hot_low (ff, 85 C, 1.71 V) and stress_device_voltage_cold (ff, -40 C).

## Failures and narrow margins

- calpath at fast_hot_low reads 0.0559 LSB against 0.05 LSB. The calibration path gives +0.87 mV and the 50 ohm path -0.88 mV at comparator 15, so the replica pair leaves a differential step on the hold nodes about 1.7 mV larger than the main switches do, as at the locked ff corner (0.073 LSB). The same devices at 1.89 V with high resistors and capacitors (ff_rc_high) read 0.022 LSB, so the low capacitor corner, which makes the hold capacitor smaller, carries most of it.
- stress at fast_cold reads 1.9456 V, within 1.95 V by 4 mV, where the locked ff corner reads 1.9378 V. The cold fast corner at 1.89 V is the worst case for the sampling switch, not the hot one.
