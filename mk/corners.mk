# mk/corners.mk: the corner table spec/corners.tcl, read for make.
#   ALL_CORNERS  every corner of the table (simulation sign-off: write fight, vectors)
#   LIB_CORNERS  the corners characterised into a Liberty (liberty column = own name)
#   MODEL_SECTIONS  the model sections those corners use
CORNER_TABLE   := spec/corners.tcl
ALL_CORNERS    := $(shell awk '/^ *[a-z]+_[n0-9]+C_[0-9]v[0-9]+ *\{/ {print $$1}' $(CORNER_TABLE))
LIB_CORNERS    := $(shell awk '/^ *[a-z]+_[n0-9]+C_[0-9]v[0-9]+ *\{/ { for (i=2;i<NF;i++) if ($$i=="liberty") l=$$(i+1); sub(/\}/,"",l); if (l==$$1) print $$1 }' $(CORNER_TABLE))
MODEL_SECTIONS := $(sort $(foreach c,$(ALL_CORNERS),$(firstword $(subst _, ,$(c)))))
