| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Charge beyond the settled current in the first 2 us of a code-5 anodic phase | | | pC | | | | met on the schematic |
| Net charge of a code-16 pulse fired from a long idle | | | % | | | | met on the schematic |
| Net charge of a code-5 pulse fired from a long idle | | | % | | | | met on the schematic |
| Current deviation from its mid-swing value, electrode from 0.5 V to VDDH - 0.5 V | | | % | | | | met on the schematic |
| Ladder copy drain above the copy unit's saturation voltage, divider at full scale and zero scale into its real loads | | | mV | | | | met on the schematic |
| Share of 20 mismatch seeds with \|DNL\| at most 0.9 LSB | | |  | | | | met on the schematic (stretch) |
| Largest \|DNL\| over the 256 codes of divider and master, nominal devices | | | LSB | | | | met on the schematic |
| Electrode drift from the recovery buffer's settled point over 10,000 pulses at 168 Hz (model) | | | mV | | | | met on the schematic |
| Electrode offset from VMID when fire is given, after the run starts in IDLE | | | mV | | | | met on the schematic |
| Sequencer routed with the stock flow, DRC and routing violations | | |  | | | | met on the schematic |
| Sequencer hold slack, slow and fast corners | | | ns | | | | met on the schematic |
| Sequencer self-checking bench, failed checks | | |  | | | | met on the schematic |
| Sequencer outputs unknown after reset | | |  | | | | met on the schematic |
| Net charge of one full-scale pulse, fast and hot with VDD 1.71 V and VDDH 4.5 V | | | % | | | | met on the schematic |
| Electrode offset from VMID at fire, fast and hot with VDD 1.71 V and VDDH 4.5 V | | | mV | | | | met on the schematic |
| Largest voltage across any two terminals of a 1.8 V device over the pulse | | | V | | | | met on the schematic |
| Model against transistors, net charge per full-scale pulse, share of phase charge | | | % | | | | met on the schematic |
| Net charge of one full-scale pulse, share of one phase's charge, nominal devices, no trim | | | % | | | | met on the schematic |
| Recovery buffer offset, reported apart from drift (model) | | | mV | | | | met on the schematic (stretch) |
| Phase margin of the recovery buffer loop | | | deg | | | | met on the schematic |
| Mismatch sigma of source against sink current at full scale | | | % | | | | met on the schematic |
| Charge into ELEC while VDDH ramps with VDD at 0 and VDD follows, IREF on and off, TBUS at 0 V and VDDH | | | nC | | | | met on the schematic |
| Largest gate drive towards closing of any switch once VDDH is up, VDD absent and then rising with the sequencer in reset | | | V | | | | met on the schematic |
| Full-scale phase amplitude, both phases | | | uA | | | | met on the schematic |
| Recovery current magnitude at a 1 V electrode deviation, both signs | | | nA | | | | met on the schematic |
| Net charge of a pulse fired at 255 with amplitude written to 128 during GAP | | | % | | | | met on the schematic |
| Settling to 5% after each phase edge | | | ns | | | | met on the schematic |
| Sequencer setup slack, slow and fast corners | | | ns | | | | met on the schematic |
| Supply current beyond the stimulus during a full-scale phase | | | uA | | | | met on the schematic |
| Test-bus current against electrode current, codes 5 and 255, both polarities | | | % | | | | met on the schematic |
| Net charge of a code-5 pulse of 14 cycles a phase with gap 0, fired from a long idle | | | % | | | | met on the schematic |
| Charge into ELEC over a whole code-0 pulse fired from a long idle | | | pC | | | | met on the schematic |
| Magnitude of the bus d at the code found by the tester's search, full-scale test pulses into a copy of the electrode | | | % | | | | met on the schematic |
| Net charge of a full-scale pulse on the electrode with the found trim code | | | % | | | | met on the schematic |
| Net charge of a code-5 pulse on the electrode with the trim code found at full scale | | | % | | | | met on the schematic |
| Net charge of a code-16 pulse on the electrode with the trim code found at full scale | | | % | | | | met on the schematic |
| Largest voltage across any two terminals of a 1.8 V device over the trimmed pulses | | | V | | | | met on the schematic |
| Trimmed full-scale net charge at 3 sigma, the tester's search with averaged pairs on 1,000 model channels | | | % | | | | met on the schematic |
| Settling to 5% after each phase edge, code-5 pulse fired from a long idle | | | ns | | | | met on the schematic |
| Settling to 5% after each phase edge, code-1 pulse fired from a long idle | | | ns | | | | met on the schematic |
