# Boost code for the lane

Made by `python3 benches/boost_code_sweep.py` (this file is generated). Until the model's preset sweep exists, the lane's boost code comes from this sweep of a behavioural transmitter through the project's channels: a bench source with the steady amplitude a = 100 mV per pad, the transition bit raised to the emphasis that the boost code gives when full code is 7 dB, 15 ps edges, pads of 150 fF and the 50 ohm receiver. The eye is taken over 128 PRBS7 bits at the best phase, as in the lane. These figures are from a behavioural source, not from the transistors.

| Channel | Boost code | Emphasis (dB) | Eye height (mV) | Eye width (UI) | Bit errors |
|---|---|---|---|---|---|
| long | 0 | 0.00 | 8.5 | 0.233 | 0 |
| long | 4 | 1.29 | 30.4 | 0.424 | 0 |
| long | 8 | 2.41 | 52.4 | 0.545 | 0 |
| long | 12 | 3.40 | 74.6 | 0.637 | 0 |
| long | 16 | 4.29 | 96.8 | 0.711 | 0 |
| long | 20 | 5.10 | 119.0 | 0.772 | 0 |
| long | 24 | 5.84 | 141.4 | 0.824 | 0 |
| long | 28 | 6.52 | 163.8 | 0.866 | 0 |
| long | 31 | 7.00 | 180.5 | 0.874 | 0 |
| short | 0 | 0.00 | 247.1 | 0.935 | 0 |
| short | 4 | 1.29 | 295.2 | 0.962 | 0 |
| short | 8 | 2.41 | 328.8 | 0.968 | 0 |
| short | 12 | 3.40 | 339.1 | 0.963 | 0 |
| short | 16 | 4.29 | 343.6 | 0.946 | 0 |
| short | 20 | 5.10 | 346.5 | 0.937 | 0 |
| short | 24 | 5.84 | 349.0 | 0.929 | 0 |
| short | 28 | 6.52 | 350.5 | 0.922 | 0 |
| short | 31 | 7.00 | 351.6 | 0.916 | 0 |

The long channel's eye is highest at code 31 and the short channel's at code 31. The lane runs the long channel at code 31.
