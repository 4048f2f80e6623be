# Near write switch opened after the inputs

In the first cut all four write switches were driven by NAND gates with 0.42/0.5 pull-ups. The near switches carry three times the gate area of the far ones, and their gate took about 7 ns to reach half swing, while the follower inputs already opened about 3 ns after int_en fell. The inputs were therefore released while the near switches still conducted.

The delay chain now has four stages (d1 to d4). The far write switches open with int_en through slow pull-ups (0.84/0.5), the near ones with d2 through fast pull-ups (2/0.15), the inputs with d3 and the bias with d4. The buffer bench prints the spacing of these steps at half swing of each control:

| corner | far to near | near to inputs | inputs to bias |
|---|---|---|---|
| tt | 4.31 ns | 2.57 ns | 3.19 ns |
| ss_cold | 7.86 ns | 4.68 ns | 5.60 ns |
| ff_hot | 2.91 ns | 1.61 ns | 2.20 ns |

These are nominal schematic runs. Half swing is a conservative mark for the PMOS write switches, which are off well before it.
