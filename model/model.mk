# Verilog-A model of the channel, compiled by OpenVAF
MODEL_BUILD ?= build/model

.PHONY: model

model: $(MODEL_BUILD)/channel.osdi

# OpenVAF's report goes to a log, so that a bench that builds the model prints only its figures
$(MODEL_BUILD)/channel.osdi: model/channel.va
	@mkdir -p $(MODEL_BUILD)
	@openvaf $< -o $@ > $@.log 2>&1 || { cat $@.log; exit 1; }
