# sahdsm datasheet

@@HEADER@@

## Rows

@@ROWS@@

## Error budget

@@BUDGET@@

## Power by block

@@POWER@@

## Gain error and offset

@@DCGAIN@@

## Decimator

@@DECIMATOR@@

## Plots

@@PLOTS@@

## Open items

@@PENDING@@
