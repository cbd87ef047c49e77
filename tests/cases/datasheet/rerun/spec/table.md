| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Current deviation from its mid-swing value, electrode from 0.5 V to VDDH - 0.5 V | | | % | | | | met on the schematic |
