# pdcp layout: a second run drew the front end at twice its size

## Cause
The layout script ran in a folder that still held the Magic cells of an earlier run. Loading the front-end cell by
name read the old file, whose scale line changed Magic's internal grid, so every box given afterwards in internal
units landed at twice its meant place. The devices of the new front end then overlapped the old ones at the wrong
pitch, and Magic's full rules found about 10,000 violations in a cell that was clean from an empty folder.

## Fix
Every cell that the script draws is now created in memory and emptied before use, so nothing is read from disk, and
the script sets its units before it paints. `make layout` also removes the old cells and GDS from build/layout
first. Two runs in a row in the same folder now give the same clean cell.
