if(NOT DEFINED TOOL OR NOT DEFINED CODE)
  message(FATAL_ERROR "TOOL and CODE must be given")
endif()
string(REPLACE "|" ";" arguments "${ARGS}")

execute_process(COMMAND ${TOOL} ${arguments}
  WORKING_DIRECTORY ${WORKDIR}
  RESULT_VARIABLE code
  OUTPUT_VARIABLE out
  ERROR_VARIABLE err)
message("exit: ${code}\nstdout:\n${out}stderr:\n${err}")

if(NOT code STREQUAL CODE)
  message(FATAL_ERROR "exit code ${code}, expected ${CODE}")
endif()
if(NOT out STREQUAL "")
  message(FATAL_ERROR "stdout not empty on failure")
endif()
if(NOT err MATCHES "^[a-z_]+: [^\n]+\n$")
  message(FATAL_ERROR "failure message is not one line naming the program")
endif()
if(NOT err MATCHES "${ERROR}")
  message(FATAL_ERROR "failure message does not match '${ERROR}'")
endif()
