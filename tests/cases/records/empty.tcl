meta {sessions 1}
