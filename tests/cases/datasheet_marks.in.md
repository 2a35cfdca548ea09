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

## Layout

@@LAYOUT@@

## Open items

@@PENDING@@
