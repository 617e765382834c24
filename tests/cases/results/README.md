# case

## Results

Figures of the run below.

<!-- begin results table -->

| figure | tt |
|---|---|
| old | 1 |

<!-- end results table -->

Text after the table.
