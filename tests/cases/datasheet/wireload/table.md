| row | limit | unit | worst at 0.15f | where | margin | share | worst at 0.3f | where | margin | share | margin move | state |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| range_low | at most 4.75 | GHz | 4.212 | ff | 0.5381 | 11.3 % | 4.05 | ff | 0.7 | 14.7 % | 0.1619 |  |
| bandwidth | 2.8 to 5.2 | MHz | 3.079 | ss | 0.2793 | 10.0 % | 2.95 | ss | 0.15 | 5.4 % | -0.1293 |  |
