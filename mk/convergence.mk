# convergence runs of the solver settings at one corner: the lane and the tables' slice run in each
# variant of bench/convergence/variants.txt, recorded under runs/
.PHONY: convergence
convergence: tools
	bench/convergence/run.sh $(CORNER)
