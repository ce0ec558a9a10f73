CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := sp noise loop startup det function compression toggle
CORNER ?= typical

.PHONY: all benches test unit signoff lock clean

all: benches

# typical-corner figures of every deck, one bench after another
benches:
	@for bench in $(BENCHES); do \
		signoff sim signoff/lna.toml $$bench --corner $(CORNER) || exit 1; \
	done

test: unit signoff

unit:
	python3 -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# refresh the locked limits from the shared lock, when it is beside the project
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
