# Column

Text above the table.

<!-- BEGIN RESULTS TABLE -->
| row | limit | worst figure | where | from | status |
|---|---|---|---|---|---|
| function | at most 2 % FS | 0.1 % FS | tt | schematic | met |
<!-- END RESULTS TABLE -->

Text below the table.
