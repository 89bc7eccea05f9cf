#!/usr/bin/env bash
# conb_1 start-up case
set -u
cd "$(dirname "$0")/../../../.."

# Extract conb_1 as signoff does, then simulate it
"${BIN:-.venv/bin}/calm" build conb_1 || exit 2
signoff extract signoff/calm.toml calm_sc12t__conb_1 || exit 2
"${BIN:-.venv/bin}/python" tests/cases/review/conb_settle/check.py build/review/conb_settle
