# xschem exit code with stacked devices

xschem returned exit code 10 on boost_cell when two series transistors were placed 60 units apart, so that the source pin of one and the drain pin of the other fell on the same point, each with its own lab_pin. The netlist was complete and correct, but the Makefile stops on any non-zero exit. We place stacked devices 100 units apart so every pin has a point of its own, and xschem then exits with 0.
